# Amplifier routing table

# For each net: lanes in slots of one lane pitch from the axis (negative to
# the left) or from a cell's edge, the instance ports each lane joins, the metal4 runs between
# lanes at the height of a named track or a few pitches above a cell, and
# the block's port on metal4. Nothing crosses the first stage, so nets that
# join cells above and below it climb on lanes at its right, and runs that
# cross the upper row lie in a channel above it, one pitch apart. The MiM
# array's ports are reached by lanes in the gap beside it, over its stubs.
# Lanes over the second and output stages and beside the array count from
# those cells' edges, so they follow them when a fault resizes one. The
# supply lane under the first stage's vss port ties no ring: the ring's
# upper side would draw it within the metal3 spacing of the stage's own lane.
# The output stage's current reaches each supply's port lane on a lane and
# run of its own that cross no ring: from the output device's sources on vss,
# and from the PMOS bias row's source track, at the pbias diode, on vdd. The
# rest of the supply joins on a run at the port's height, so the two share
# only the port's stub. A drop along the taps moves the sink mirror's bodies
# apart, and one between the diode and mb5 moves ncas; either reverses the
# amplifier's sense at DC.
set routes {
    inp {
        lanes {a {slot -1 joins {xcore inp}}}
        port {side bottom lane a layer metal4}
    }
    inn {
        lanes {a {slot 1 joins {xcore inn}}}
        port {side bottom lane a layer metal4}
    }
    tail {
        lanes {a {slot 0 joins {xcore tail xbias_n out1}}}
    }
    ibias {
        lanes {a {slot -30 joins {xbias_n in}}}
        port {side bottom lane a layer metal4}
    }
    n1 {
        lanes {
            a {slot {xcore right 0} joins {xcore n1}}
            b {slot {xm17 left 4} joins {xm17 n1}}
            c {slot {xcaps left -2} joins {xcaps c1top}}
        }
        runs {
            {from a to b at {xm17 n1}}
            {from b to c at {xcaps c1top}}
        }
    }
    m {
        lanes {
            a {slot {xm17 left 7} joins {xm17 m}}
            b {slot 45 joins {xm18m19 in}}
        }
        runs {{from a to b at {xbias_p top 1}}}
    }
    pcas {
        lanes {
            a {slot {xm17 left 9} joins {xbias_n out4}}
            b {slot -7 joins {xcore pcas}}
            c {slot -46 joins {xmb4 pcas}}
        }
        runs {
            {from a to b at {xbias_p top 2}}
            {from b to c at {xbias_p top 2}}
        }
    }
    pbias {
        lanes {
            a {slot {xm17 left 11} joins {xbias_n out3}}
            b {slot -20 joins {xbias_p pbias}}
        }
        runs {{from a to b at {xbias_p top 3}}}
    }
    n2 {
        lanes {
            a {slot {xm21 left 5} joins {xbias_n out2 xm21 n2}}
            b {slot 40 joins {xm18m19 out}}
            c {slot {xcaps left -4} joins {xcaps c2top}}
        }
        runs {
            {from a to b at {xbias_p top 4}}
            {from a to c at {xcaps c2top}}
        }
    }
    out {
        lanes {
            a {slot {xm21 left 7} joins {xm21 out}}
            b {slot 20 joins {xbias_p out}}
            c {slot {xcaps left -5} joins {xcaps c1bot xcaps c2bot}}
        }
        runs {
            {from a to b at {xbias_p top 5}}
            {from a to c at {xm21 out}}
        }
        port {side bottom lane a layer metal4}
    }
    ncas {
        lanes {
            a {slot -23 joins {xcore ncas}}
            b {slot -70 joins {xmb6 ncas}}
            c {slot -12 joins {xbias_p ncas}}
        }
        runs {
            {from a to b at {xbias_n out2}}
            {from b to c at {xbias_p ncas}}
        }
    }
    vdd {
        lanes {
            a {slot -9 joins {xcore vdd xbias_p body}}
            b {slot {xmb4 left 3} joins {xmb4 body xmb4 vdd}}
            d {slot {xm18m19 left 3} joins {xm18m19 body xm18m19 source}}
            return {slot -5 joins {xbias_p vdd}}
            port {slot {xm18m19 right 2}}
        }
        runs {
            {from b to a at {xmb4 vdd}}
            {from a to d at {xmb4 vdd}}
            {from a to port at port}
            {from return to port at {xbias_p vdd}}
        }
        port {side top lane port layer metal4}
    }
    vss {
        lanes {
            a {slot -6 joins {xcore vss xbias_n source}}
            b {slot -60 joins {xmb6 body xmb6 vss}}
            c {slot {xm17 left 2} joins {xm17 body xm17 vss xbias_n body}}
            d {slot {xm21 left 3} joins {xm21 body}}
            e {slot {xcaps left -3} joins {xcaps dummy}}
            return {slot {xm21 left 4} joins {xm21 vss}}
            port {slot {xm21 right 1}}
        }
        runs {
            {from a to b at {xbias_n source}}
            {from a to c at {xbias_n source}}
            {from c to d at {xbias_n source}}
            {from d to e at {xbias_n source}}
            {from e to port at port}
            {from return to port at {xm21 n2}}
        }
        port {side bottom lane port layer metal4}
    }
}
