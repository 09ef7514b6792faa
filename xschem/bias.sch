v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
bias.sch  reference mirror and cascode bias
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MREF l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=NBIAS}
T {reference diode, 4 units at 1.0 uA} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MNP l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=PLOW}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=NBIAS}
T {PBIAS branch, 1 unit} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MNPC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=PCAS}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=PLOW}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 700 100 0 0 {name=l12 lab=NCAS}
T {cascode, holds MNP at the sink drain level} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1000 100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l16 lab=PBIAS}
T {PMOS unit diode} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RREF w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 1 {name=l25 lab=IBIAS}
C {lab_pin.sym} 200 350 0 1 {name=l26 lab=NCAS}
T {NCAS gate line off the pin, 10 kOhm, no DC current} 230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 320 0 0 {name=RPC w=0.5e-6 l=2500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 290 0 1 {name=l27 lab=PBIAS}
C {lab_pin.sym} 460 350 0 1 {name=l28 lab=PCAS}
T {PCAS drop, 1.3 MOhm, 0.32 V} 490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=RNC w=0.5e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 720 350 0 1 {name=l30 lab=NBIAS}
T {NCAS lift, 240 kOhm at IBIAS, 0.24 V. Taken from the reference current, not from PBIAS, so NCAS and PBIAS form no loop that can sit off at start-up} 750 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 320 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=NBIAS}
C {lab_pin.sym} 980 350 0 1 {name=l32 lab=VSS}
T {NBIAS route to all blocks} 1010 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 320 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 290 0 1 {name=l33 lab=PBIAS}
C {lab_pin.sym} 1240 350 0 1 {name=l34 lab=VSS}
T {PBIAS route to all blocks} 1270 260 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -160 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -400 -120 0 0 {name=p3 lab=PBIAS}
C {opin.sym} -400 -80 0 0 {name=p4 lab=NCAS}
C {opin.sym} -400 -40 0 0 {name=p5 lab=PCAS}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
