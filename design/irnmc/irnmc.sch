v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IRNMC amplifier, written by design/irnmc/schematic.tcl from the role cells} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -420 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -420 80 0 1 {name=p3 lab=inp}
C {iopin.sym} -420 120 0 1 {name=p4 lab=inn}
C {iopin.sym} -420 160 0 1 {name=p5 lab=out}
C {iopin.sym} -420 200 0 1 {name=p6 lab=ibias}
C {irnmc_bias_p.sym} 0 0 0 0 {name=xbias_p}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=out}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=ncas}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=vdd}
C {irnmc_mb4.sym} 400 0 0 0 {name=xmb4}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 320 20 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 40 0 0 {name=l8 lab=vdd}
C {irnmc_m18m19.sym} 2000 0 0 0 {name=xm18m19}
C {lab_pin.sym} 1920 0 0 0 {name=l9 lab=m}
C {lab_pin.sym} 1920 20 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 1920 40 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1920 60 0 0 {name=l12 lab=vdd}
C {irnmc_core.sym} 1200 320 0 0 {name=xcore}
C {lab_pin.sym} 1120 320 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1120 340 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1120 360 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 1120 380 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 1120 400 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1120 420 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1120 440 0 0 {name=l19 lab=pcas}
C {lab_pin.sym} 1120 460 0 0 {name=l20 lab=ncas}
C {irnmc_m17.sym} 2000 320 0 0 {name=xm17}
C {lab_pin.sym} 1920 320 0 0 {name=l21 lab=m}
C {lab_pin.sym} 1920 340 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 1920 360 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1920 380 0 0 {name=l24 lab=vss}
C {irnmc_m21.sym} 2000 640 0 0 {name=xm21}
C {lab_pin.sym} 1920 640 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1920 660 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 1920 680 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1920 700 0 0 {name=l28 lab=vss}
C {irnmc_caps.sym} 2400 320 0 0 {name=xcaps}
C {lab_pin.sym} 2320 320 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 2320 340 0 0 {name=l30 lab=out}
C {lab_pin.sym} 2320 360 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 2320 380 0 0 {name=l32 lab=out}
C {lab_pin.sym} 2320 400 0 0 {name=l33 lab=vss}
C {irnmc_bias_n.sym} 0 960 0 0 {name=xbias_n}
C {lab_pin.sym} -80 960 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} -80 980 0 0 {name=l35 lab=tail}
C {lab_pin.sym} -80 1000 0 0 {name=l36 lab=n2}
C {lab_pin.sym} -80 1020 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} -80 1040 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} -80 1060 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -80 1080 0 0 {name=l40 lab=vss}
C {irnmc_mb6.sym} 400 960 0 0 {name=xmb6}
C {lab_pin.sym} 320 960 0 0 {name=l41 lab=ncas}
C {lab_pin.sym} 320 980 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l43 lab=vss}
