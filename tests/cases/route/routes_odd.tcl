# Inp routes with a key and no value

set table {
    inp {
        lanes {a {slot -1 joins {mn1 g}}}
        port {side bottom lane a} runs
    }
    inn {
        lanes {a {slot 1 joins {mn2 g}}}
        port {side bottom lane a}
    }
    tail {
        lanes {
            a {slot -2 joins {mn1 s}}
            b {slot 2 joins {mn2 s}}
        }
        runs {{from a to b at {mn1 s}}}
        port {side bottom lane a}
    }
    outn {
        lanes {a {slot -3 joins {mn1 d mp a}}}
    }
    outp {
        lanes {a {slot 3 joins {mn2 d mp b}}}
        port {side top lane a}
    }
    vdd {
        lanes {a {slot -4 joins {mp s mp body}}}
        port {side top lane a}
    }
    vss {
        lanes {
            a {slot -5 joins {frame body mn1 body}}
            b {slot 5 joins {frame body mn2 body}}
        }
        runs {{from a to b at {mn1 body}}}
        port {side bottom lane a}
    }
}
