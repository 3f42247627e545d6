# First stage routing table

# For each net: lanes in slots of one lane pitch from the axis (negative to
# the left), the instance ports each lane joins, the metal4 runs between
# lanes at the height of a named track, and the port's stub.
# n1 and y1 go round the input pair on lanes outside it, and the input lanes
# lie either side of tail, down over the sinks, clear of every run of n1
# and y1. A run's height may be any named track's, such as the frame's.
set routes {
    inp {
        lanes {a {slot -1 joins {xinput inp}}}
        port {side bottom lane a}
    }
    inn {
        lanes {a {slot 1 joins {xinput inn} reach {xinput inp}}}
        port {side bottom lane a}
    }
    tail {
        lanes {a {slot 0 joins {xinput tail}}}
        port {side bottom lane a}
    }
    x1 {
        lanes {a {slot -3 joins {xinput dan xm11 x1 xm7m8 out}}}
    }
    x2 {
        lanes {a {slot 3 joins {xinput dap xm12 x2 xm10m9 out}}}
    }
    d1 {
        lanes {a {slot -13 joins {xinput dbp xm7m8 in xm7m8 gate}}}
    }
    d2 {
        lanes {a {slot 13 joins {xinput dbn xm10m9 in xm10m9 gate}}}
    }
    y1 {
        lanes {
            a {slot -5 joins {xm11 y1}}
            b {slot -28}
            c {slot -24 joins {xm13 y1}}
            d {slot -17 joins {xm15m16 gate}}
        }
        runs {
            {from a to b at {xm11 y1}}
            {from b to c at {xm13 y1}}
            {from c to d at {xm15m16 gate}}
        }
    }
    n1 {
        lanes {
            a {slot 5 joins {xm12 n1}}
            b {slot 28}
            c {slot 24 joins {xm14 n1}}
        }
        runs {
            {from a to b at {xm12 n1}}
            {from b to c at {xm14 n1}}
        }
        port {side right lane b at {xm14 n1}}
    }
    z1 {
        lanes {
            a {slot -22 joins {xm13 z1}}
            b {slot -16 joins {xm15m16 in}}
        }
        runs {{from a to b at {xm15m16 in}}}
    }
    z2 {
        lanes {
            a {slot 22 joins {xm14 z2}}
            b {slot 16 joins {xm15m16 out}}
        }
        runs {{from a to b at {xm15m16 out}}}
    }
    ncas {
        lanes {
            a {slot -23 joins {xm13 ncas}}
            b {slot 23 joins {xm14 ncas}}
        }
        runs {{from a to b at {frame body}}}
        port {side bottom lane a}
    }
    pcas {
        lanes {
            a {slot -7 joins {xm11 pcas}}
            b {slot 7 joins {xm12 pcas}}
        }
        runs {{from a to b at {xm11 pcas}}}
        port {side top lane a}
    }
    vdd {
        lanes {
            a {slot -9 joins {xm11 body xm7m8 body xm7m8 source}}
            b {slot 9 joins {xm12 body xm10m9 body xm10m9 source}}
        }
        runs {{from a to b at {xm7m8 source}}}
        port {side top lane a}
    }
    vss {
        lanes {
            a {slot -6 joins {frame body xinput body xm15m16 body xm15m16 source}}
            b {slot 6 joins {frame body xinput body xm15m16 body}}
            c {slot -25 joins {frame body xm13 body}}
            d {slot 25 joins {frame body xm14 body}}
        }
        port {side bottom lane a}
    }
}
