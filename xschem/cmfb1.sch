v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
cmfb1.sch  first-stage common-mode feedback
--------------------------------------------} -260 -160 0 0 0.2 0.2 {}
N -200 0 820 0 {lab=VDD}
N 820 0 1420 0 {lab=VDD}
N -200 640 600 640 {lab=VSS}
N 600 640 1060 640 {lab=VSS}
N 1060 640 1420 640 {lab=VSS}
N -200 100 100 100 {lab=G2P}
N 100 100 350 100 {lab=G2P}
N 350 100 350 130 {lab=G2P}
N 100 100 100 130 {lab=G2P}
N -200 400 100 400 {lab=G2N}
N 100 400 350 400 {lab=G2N}
N 350 400 350 350 {lab=G2N}
N 100 400 100 350 {lab=G2N}
N 100 190 100 240 {lab=CMS}
N 100 240 100 290 {lab=CMS}
N 350 190 350 240 {lab=CMS}
N 350 240 350 290 {lab=CMS}
N 100 240 350 240 {lab=CMS}
N 350 240 520 240 {lab=CMS}
N 520 240 560 240 {lab=CMS}
N 560 240 560 300 {lab=CMS}
N 820 80 830 80 {lab=VDD}
N 830 80 830 50 {lab=VDD}
N 830 50 820 50 {lab=VDD}
N 820 50 820 0 {lab=VDD}
N 820 110 820 180 {lab=CTAIL}
N 600 270 600 180 {lab=CTAIL}
N 600 180 820 180 {lab=CTAIL}
N 820 180 960 180 {lab=CTAIL}
N 960 180 1060 180 {lab=CTAIL}
N 1060 180 1060 270 {lab=CTAIL}
N 600 300 610 300 {lab=VDD}
N 610 300 610 250 {lab=VDD}
N 1060 300 1050 300 {lab=VDD}
N 1050 300 1050 250 {lab=VDD}
N 600 500 610 500 {lab=VSS}
N 610 500 610 530 {lab=VSS}
N 610 530 600 530 {lab=VSS}
N 1060 500 1050 500 {lab=VSS}
N 1050 500 1050 530 {lab=VSS}
N 1050 530 1060 530 {lab=VSS}
N 600 330 600 380 {lab=DUMA}
N 600 380 600 420 {lab=DUMA}
N 600 420 600 470 {lab=DUMA}
N 560 500 540 500 {lab=DUMA}
N 540 500 540 420 {lab=DUMA}
N 540 420 600 420 {lab=DUMA}
N 1060 330 1060 420 {lab=CMC}
N 1060 420 1060 470 {lab=CMC}
N 1100 500 1120 500 {lab=CMC}
N 1120 500 1120 420 {lab=CMC}
N 1120 420 1060 420 {lab=CMC}
N 1120 420 1600 420 {lab=CMC}
N 600 530 600 640 {lab=VSS}
N 1060 530 1060 640 {lab=VSS}
N 1420 80 1430 80 {lab=VDD}
N 1430 80 1430 50 {lab=VDD}
N 1430 50 1420 50 {lab=VDD}
N 1420 50 1420 0 {lab=VDD}
N 1420 500 1430 500 {lab=VSS}
N 1430 500 1430 530 {lab=VSS}
N 1430 530 1420 530 {lab=VSS}
N 1420 110 1420 300 {lab=VREP}
N 1420 300 1420 440 {lab=VREP}
N 1420 440 1420 470 {lab=VREP}
N 1380 500 1360 500 {lab=VREP}
N 1360 500 1360 440 {lab=VREP}
N 1360 440 1420 440 {lab=VREP}
N 1100 300 1340 300 {lab=VREP}
N 1340 300 1420 300 {lab=VREP}
N 1420 530 1420 640 {lab=VSS}
N -200 760 -160 760 {lab=PBIAS}
N -200 800 -160 800 {lab=NBIAS}
C {sg13g2_pr/rhigh.sym} 100 160 0 0 {name=RSP w=0.5e-6 l=13400e-6 body=VSS spiceprefix=X b=0 m=1 value=39.6M}
T {sense, 40 MOhm} 85 140 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 160 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {sense bypass, 2 pF,
above the line
capacitance} 455 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 320 2 0 {name=RSN w=0.5e-6 l=13400e-6 body=VSS spiceprefix=X b=0 m=1 value=39.6M}
T {sense, matched to
RSP} 115 296 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 320 2 0 {name=CSN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {sense bypass, 2 pF} 455 310 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 240 0 0 {name=l1 sig_type=std_logic lab=CMS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MT l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier tail, 2
units} 915 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 80 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 960 180 0 0 {name=l3 sig_type=std_logic lab=CTAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 300 0 0 {name=MA l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 610 250 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {error pair,
sense side} 695 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 1 {name=MB l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1050 250 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {error pair,
reference side} 965 272 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 500 0 0 {name=MLA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balancing
diode, 1 unit} 695 472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 500 0 1 {name=MLB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMC diode, 1
unit, mirrors
1:3 a side} 965 472 0 1 0.2 0.2 {}
C {lab_wire.sym} 600 380 0 0 {name=l6 sig_type=std_logic lab=DUMA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MRP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica feed,
1 unit} 1515 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 80 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MRN l=3.4u w=0.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage2 driver
replica, 1/7} 1515 472 0 0 0.2 0.2 {}
C {lab_wire.sym} 1340 300 0 0 {name=l8 sig_type=std_logic lab=VREP}
C {lab_pin.sym} -160 760 0 1 {name=l9 sig_type=std_logic lab=PBIAS}
C {ipin.sym} -200 100 0 0 {name=p1 lab=G2P}
C {ipin.sym} -200 400 0 0 {name=p2 lab=G2N}
C {opin.sym} 1600 420 0 0 {name=p3 lab=CMC}
C {ipin.sym} -200 760 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} -200 800 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -200 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 640 0 1 {name=p7 lab=VSS}
