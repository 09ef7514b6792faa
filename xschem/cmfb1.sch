v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
cmfb1.sch  first-stage common-mode feedback
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RSP w=0.5e-6 l=13400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=G2P}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=CMS}
T {sense, 40 MOhm} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 100 0 0 {name=RSN w=0.5e-6 l=13400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 70 0 1 {name=l3 lab=G2N}
C {lab_pin.sym} 460 130 0 1 {name=l4 lab=CMS}
T {sense, matched to RSP} 490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 100 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l5 lab=G2P}
C {lab_pin.sym} 720 130 0 1 {name=l6 lab=CMS}
T {sense bypass, 2 pF, above the line capacitance} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 100 0 0 {name=CSN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l7 lab=G2N}
C {lab_pin.sym} 980 130 0 1 {name=l8 lab=CMS}
T {sense bypass, 2 pF} 1010 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MRP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 350 0 1 {name=l10 lab=VREP}
C {lab_pin.sym} 220 320 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l12 lab=PBIAS}
T {replica feed, 1 unit} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MRN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 1 {name=l13 lab=VREP}
C {lab_pin.sym} 480 350 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 480 320 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 320 0 0 {name=l16 lab=VREP}
T {stage2 driver replica, 1/12} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MT l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 740 350 0 1 {name=l18 lab=CTAIL}
C {lab_pin.sym} 740 320 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 700 320 0 0 {name=l20 lab=PBIAS}
T {amplifier tail, 2 units} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 320 0 0 {name=MA l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l21 lab=CTAIL}
C {lab_pin.sym} 1000 350 0 1 {name=l22 lab=DUMA}
C {lab_pin.sym} 1000 320 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 960 320 0 0 {name=l24 lab=CMS}
T {error pair, sense side} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=MB l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l25 lab=CTAIL}
C {lab_pin.sym} 1260 350 0 1 {name=l26 lab=CMC}
C {lab_pin.sym} 1260 320 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l28 lab=VREP}
T {error pair, reference side} 1280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MLA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l29 lab=DUMA}
C {lab_pin.sym} 220 570 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 540 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 180 540 0 0 {name=l32 lab=DUMA}
T {balancing diode, 1 unit} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MLB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l33 lab=CMC}
C {lab_pin.sym} 480 570 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 480 540 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 440 540 0 0 {name=l36 lab=CMC}
T {CMC diode, 1 unit, mirrors 1:3 a side} 500 480 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=G2P}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=G2N}
C {opin.sym} -400 -120 0 0 {name=p3 lab=CMC}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
