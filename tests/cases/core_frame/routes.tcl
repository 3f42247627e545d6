# Core frame case: one lane to each port of the core

# n1 leaves the core on its right and climbs beside it to a run over the
# PMOS stand-in. Every other lane meets its stub straight above or below,
# and the case's own vss port leaves along the NMOS stand-in's ring.
set routes {
    inp  {lanes {a {slot -1 joins {xcore inp xn inp}}}}
    inn  {lanes {a {slot 1 joins {xcore inn xn inn}}}}
    tail {lanes {a {slot 0 joins {xcore tail xn tail}}}}
    ncas {lanes {a {slot -23 joins {xcore ncas xn ncas}}}}
    vss {
        lanes {a {slot -6 joins {xcore vss xn vss xn body}}}
        port {side left lane a at {xn body}}
    }
    vdd {
        lanes {a {slot -9 joins {xcore vdd xp vdd xp body}}}
        port {side top lane a}
    }
    pcas {lanes {a {slot -7 joins {xcore pcas xp pcas}}}}
    n1 {
        lanes {
            a {slot 69 joins {xcore n1}}
            b {slot 3 joins {xp n1}}
        }
        runs {{from a to b at {xp n1}}}
    }
}
