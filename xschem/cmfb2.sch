v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==================================================
cmfb2.sch
Output common-mode feedback of stage2
==================================================} -400 -560 0 0 0.2 0.2 {}
C {ipin.sym} -380 -420 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -380 -390 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=VREF}
C {opin.sym} -380 -330 0 0 {name=p4 lab=PLG}
C {ipin.sym} -380 -300 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -380 -270 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -380 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 -210 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rhigh.sym} -300 -100 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} -300 -70 0 1 {name=l10 lab=CMS}
T {sense, 6.5 MOhm, 10 segments} -280 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 200 0 0 {name=R2 w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} -300 170 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} -300 230 0 1 {name=l12 lab=CMS}
T {sense, 6.5 MOhm, 10 segments} -280 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -130 0 1 {name=l13 lab=CMS}
C {lab_pin.sym} -100 -70 0 1 {name=l14 lab=OUTP}
T {bypass 0.5 pF, cancels rhigh lag, bottom plate on output} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 1 {name=l15 lab=CMS}
C {lab_pin.sym} -100 230 0 1 {name=l16 lab=OUTN}
T {bypass 0.5 pF, cancels rhigh lag, bottom plate on output} -80 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M1 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 320 -270 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 320 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l20 lab=PBIAS}
T {tail, 2 PMOS units, 0.5 uA} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 220 -70 0 1 {name=l22 lab=MIRA}
C {lab_pin.sym} 220 -100 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 180 -100 0 0 {name=l24 lab=CMS}
T {pair, well on tail for headroom} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 470 -70 0 1 {name=l26 lab=MIRB}
C {lab_pin.sym} 470 -100 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 430 -100 0 0 {name=l28 lab=VREF}
T {pair, well on tail for headroom} 510 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=MIRA}
C {lab_pin.sym} 220 230 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l32 lab=MIRA}
T {NMOS unit diode} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l33 lab=MIRB}
C {lab_pin.sym} 470 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 430 200 0 0 {name=l36 lab=MIRB}
T {NMOS unit diode, balance} 510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=PLG}
C {lab_pin.sym} 720 230 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l40 lab=MIRA}
T {NMOS unit mirror into level shift} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l42 lab=PLG}
C {lab_pin.sym} 720 -100 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l44 lab=PLG}
T {PMOS unit diode, 1:21 to stage2 load} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 -100 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -600 -130 0 1 {name=l45 lab=CMS}
C {lab_pin.sym} -600 -70 0 1 {name=l46 lab=VSS}
T {sense midpoint route} -580 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 200 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -600 170 0 1 {name=l47 lab=PLG}
C {lab_pin.sym} -600 230 0 1 {name=l48 lab=VSS}
T {load gate route to stage2} -580 190 0 0 0.2 0.2 {}
T {NBIAS not used here} -300 -275 0 0 0.2 0.2 {}
