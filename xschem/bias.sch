v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
bias.sch  reference mirror and cascode bias
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
N -400 0 1500 0 {lab=VDD}
N -400 1900 1500 1900 {lab=VSS}
C {lab_pin.sym} 0 1380 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/rppd.sym} 0 1410 0 0 {name=RREF w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {pin resistor, 10 kOhm} 20 1330 0 0 0.2 0.2 {}
N 0 1440 0 1500 {lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1650 0 0 {name=MREF l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 1650 10 1650 {lab=VSS}
C {lab_pin.sym} 10 1650 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 0 1500 0 1620 {lab=NBIAS}
N 0 1500 -60 1500 {lab=NBIAS}
N -60 1500 -60 1730 {lab=NBIAS}
N -60 1650 -40 1650 {lab=NBIAS}
N -60 1730 -40 1730 {lab=NBIAS}
C {lab_pin.sym} -60 1500 0 0 {name=l3 sig_type=std_logic lab=NBIAS}
N 0 1680 0 1700 {lab=REF2}
C {lab_wire.sym} 0 1690 0 0 {name=l4 sig_type=std_logic lab=REF2}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1730 0 0 {name=MREF2 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 1730 10 1730 {lab=VSS}
C {lab_pin.sym} 10 1730 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 0 1760 0 1900 {lab=VSS}
T {reference diode, 8 units
over 8 stacked at 1.0 uA,
built as the sink stacks
so that they mirror it} 40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 60 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 60 310 60 {lab=VDD}
C {lab_pin.sym} 310 60 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 300 0 300 30 {lab=VDD}
N 300 90 300 120 {lab=PBIAS}
N 300 120 240 120 {lab=PBIAS}
N 240 120 240 60 {lab=PBIAS}
N 240 60 260 60 {lab=PBIAS}
C {lab_pin.sym} 240 120 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
T {PMOS unit diode, 0.25 uA} 340 40 0 0 0.2 0.2 {}
N 300 120 300 1620 {lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1650 0 0 {name=MNPC l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1650 310 1650 {lab=VSS}
C {lab_pin.sym} 310 1650 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1650 0 0 {name=l9 sig_type=std_logic lab=NCAS}
T {cascode as MKN, holds the
stack at the folding level} 340 1560 0 0 0.2 0.2 {}
N 300 1680 300 1700 {lab=PLOW}
C {lab_wire.sym} 300 1690 0 0 {name=l10 sig_type=std_logic lab=PLOW}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1730 0 0 {name=MNP l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1730 310 1730 {lab=VSS}
C {lab_pin.sym} 310 1730 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1730 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
N 300 1760 300 1780 {lab=PLOW2}
C {lab_wire.sym} 300 1770 0 0 {name=l13 sig_type=std_logic lab=PLOW2}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1810 0 0 {name=MNP2 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 1810 310 1810 {lab=VSS}
C {lab_pin.sym} 310 1810 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1810 0 0 {name=l15 sig_type=std_logic lab=NBIAS}
N 300 1840 300 1900 {lab=VSS}
T {2 units over 2 stacked,
a copy of the fc_stage
sink stack at 0.25 uA} 340 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 240 0 0 {name=MPC1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 240 710 240 {lab=VDD}
C {lab_pin.sym} 710 240 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 660 240 640 240 {lab=PCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 330 0 0 {name=MPC2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 330 710 330 {lab=VDD}
C {lab_pin.sym} 710 330 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 660 330 640 330 {lab=PCAS}
N 640 240 640 330 {lab=PCAS}
N 700 270 700 300 {lab=PC1}
C {lab_wire.sym} 700 285 0 0 {name=l22 sig_type=std_logic lab=PC1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 420 0 0 {name=MPC3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 420 710 420 {lab=VDD}
C {lab_pin.sym} 710 420 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 660 420 640 420 {lab=PCAS}
N 640 330 640 420 {lab=PCAS}
N 700 360 700 390 {lab=PC2}
C {lab_wire.sym} 700 375 0 0 {name=l24 sig_type=std_logic lab=PC2}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 510 0 0 {name=MPC4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 510 710 510 {lab=VDD}
C {lab_pin.sym} 710 510 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 660 510 640 510 {lab=PCAS}
N 640 420 640 510 {lab=PCAS}
N 700 450 700 480 {lab=PC3}
C {lab_wire.sym} 700 465 0 0 {name=l26 sig_type=std_logic lab=PC3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 600 0 0 {name=MPC5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 600 710 600 {lab=VDD}
C {lab_pin.sym} 710 600 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 660 600 640 600 {lab=PCAS}
N 640 510 640 600 {lab=PCAS}
N 700 540 700 570 {lab=PC4}
C {lab_wire.sym} 700 555 0 0 {name=l28 sig_type=std_logic lab=PC4}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 690 0 0 {name=MPC6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 690 710 690 {lab=VDD}
C {lab_pin.sym} 710 690 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 660 690 640 690 {lab=PCAS}
N 640 600 640 690 {lab=PCAS}
N 700 630 700 660 {lab=PC5}
C {lab_wire.sym} 700 645 0 0 {name=l30 sig_type=std_logic lab=PC5}
N 700 0 700 210 {lab=VDD}
N 700 720 700 750 {lab=PCAS}
N 700 750 640 750 {lab=PCAS}
N 640 690 640 750 {lab=PCAS}
C {lab_pin.sym} 640 750 0 0 {name=l31 sig_type=std_logic lab=PCAS}
N 700 750 700 1700 {lab=PCAS}
T {PCAS diode, 6 stacked
units: the PMOS cascode's
VGS plus about 1.3 times
the saturation voltage
of the branch source, which
leaves FP and FN room at
ss and -40 C} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1730 0 0 {name=MNQ l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 1730 710 1730 {lab=VSS}
C {lab_pin.sym} 710 1730 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1730 0 0 {name=l33 sig_type=std_logic lab=NBIAS}
N 700 1760 700 1900 {lab=VSS}
T {NBIAS unit, 0.25 uA} 740 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=MPN1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 240 1110 240 {lab=VDD}
C {lab_pin.sym} 1110 240 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1060 240 1040 240 {lab=PCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 330 0 0 {name=MPN2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 330 1110 330 {lab=VDD}
C {lab_pin.sym} 1110 330 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1060 330 1040 330 {lab=PCAS}
N 1040 240 1040 330 {lab=PCAS}
N 1100 270 1100 300 {lab=PN1}
C {lab_wire.sym} 1100 285 0 0 {name=l40 sig_type=std_logic lab=PN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 420 0 0 {name=MPN3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 420 1110 420 {lab=VDD}
C {lab_pin.sym} 1110 420 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1060 420 1040 420 {lab=PCAS}
N 1040 330 1040 420 {lab=PCAS}
N 1100 360 1100 390 {lab=PN2}
C {lab_wire.sym} 1100 375 0 0 {name=l42 sig_type=std_logic lab=PN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 510 0 0 {name=MPN4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 510 1110 510 {lab=VDD}
C {lab_pin.sym} 1110 510 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1060 510 1040 510 {lab=PCAS}
N 1040 420 1040 510 {lab=PCAS}
N 1100 450 1100 480 {lab=PN3}
C {lab_wire.sym} 1100 465 0 0 {name=l44 sig_type=std_logic lab=PN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=MPN5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 600 1110 600 {lab=VDD}
C {lab_pin.sym} 1110 600 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1060 600 1040 600 {lab=PCAS}
N 1040 510 1040 600 {lab=PCAS}
N 1100 540 1100 570 {lab=PN4}
C {lab_wire.sym} 1100 555 0 0 {name=l46 sig_type=std_logic lab=PN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 690 0 0 {name=MPN6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 690 1110 690 {lab=VDD}
C {lab_pin.sym} 1110 690 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1060 690 1040 690 {lab=PCAS}
N 1040 600 1040 690 {lab=PCAS}
N 1100 630 1100 660 {lab=PN5}
C {lab_wire.sym} 1100 645 0 0 {name=l48 sig_type=std_logic lab=PN5}
N 1100 0 1100 210 {lab=VDD}
C {lab_pin.sym} 1040 240 0 0 {name=l49 sig_type=std_logic lab=PCAS}
T {copy of the PCAS stack,
0.25 uA into NCAS} 1140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1810 0 0 {name=MNC1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1810 1110 1810 {lab=VSS}
C {lab_pin.sym} 1110 1810 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1060 1810 1040 1810 {lab=NCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1720 0 0 {name=MNC2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1720 1110 1720 {lab=VSS}
C {lab_pin.sym} 1110 1720 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1060 1720 1040 1720 {lab=NCAS}
N 1040 1810 1040 1720 {lab=NCAS}
N 1100 1750 1100 1780 {lab=NC1}
C {lab_wire.sym} 1100 1765 0 0 {name=l52 sig_type=std_logic lab=NC1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1630 0 0 {name=MNC3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1630 1110 1630 {lab=VSS}
C {lab_pin.sym} 1110 1630 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1060 1630 1040 1630 {lab=NCAS}
N 1040 1720 1040 1630 {lab=NCAS}
N 1100 1660 1100 1690 {lab=NC2}
C {lab_wire.sym} 1100 1675 0 0 {name=l54 sig_type=std_logic lab=NC2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1540 0 0 {name=MNC4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1540 1110 1540 {lab=VSS}
C {lab_pin.sym} 1110 1540 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1060 1540 1040 1540 {lab=NCAS}
N 1040 1630 1040 1540 {lab=NCAS}
N 1100 1570 1100 1600 {lab=NC3}
C {lab_wire.sym} 1100 1585 0 0 {name=l56 sig_type=std_logic lab=NC3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1450 0 0 {name=MNC5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1450 1110 1450 {lab=VSS}
C {lab_pin.sym} 1110 1450 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1060 1450 1040 1450 {lab=NCAS}
N 1040 1540 1040 1450 {lab=NCAS}
N 1100 1480 1100 1510 {lab=NC4}
C {lab_wire.sym} 1100 1495 0 0 {name=l58 sig_type=std_logic lab=NC4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1360 0 0 {name=MNC6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1360 1110 1360 {lab=VSS}
C {lab_pin.sym} 1110 1360 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 1060 1360 1040 1360 {lab=NCAS}
N 1040 1450 1040 1360 {lab=NCAS}
N 1100 1390 1100 1420 {lab=NC5}
C {lab_wire.sym} 1100 1405 0 0 {name=l60 sig_type=std_logic lab=NC5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1270 0 0 {name=MNC7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1270 1110 1270 {lab=VSS}
C {lab_pin.sym} 1110 1270 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 1060 1270 1040 1270 {lab=NCAS}
N 1040 1360 1040 1270 {lab=NCAS}
N 1100 1300 1100 1330 {lab=NC6}
C {lab_wire.sym} 1100 1315 0 0 {name=l62 sig_type=std_logic lab=NC6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1180 0 0 {name=MNC8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1180 1110 1180 {lab=VSS}
C {lab_pin.sym} 1110 1180 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1060 1180 1040 1180 {lab=NCAS}
N 1040 1270 1040 1180 {lab=NCAS}
N 1100 1210 1100 1240 {lab=NC7}
C {lab_wire.sym} 1100 1225 0 0 {name=l64 sig_type=std_logic lab=NC7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1090 0 0 {name=MNC9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 1090 1110 1090 {lab=VSS}
C {lab_pin.sym} 1110 1090 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 1060 1090 1040 1090 {lab=NCAS}
N 1040 1180 1040 1090 {lab=NCAS}
N 1100 1120 1100 1150 {lab=NC8}
C {lab_wire.sym} 1100 1135 0 0 {name=l66 sig_type=std_logic lab=NC8}
N 1100 1840 1100 1900 {lab=VSS}
N 1100 720 1100 1030 {lab=NCAS}
N 1100 1030 1100 1060 {lab=NCAS}
N 1100 1030 1040 1030 {lab=NCAS}
N 1040 1030 1040 1090 {lab=NCAS}
C {lab_pin.sym} 1100 1030 0 1 {name=l67 sig_type=std_logic lab=NCAS}
T {NCAS diode, 9 stacked
units: the cascode's VGS
plus about 30 mV over
the sinks' saturation
voltage at every corner} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1710 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 1680 0 1 {name=l68 sig_type=std_logic lab=NBIAS}
N 1400 1740 1400 1900 {lab=VSS}
T {NBIAS route to all blocks} 1420 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1510 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 1480 0 1 {name=l69 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1400 1540 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {PBIAS route to all blocks} 1420 1460 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
N -400 -300 -360 -300 {lab=IBIAS}
C {lab_pin.sym} -360 -300 0 1 {name=l71 sig_type=std_logic lab=IBIAS}
C {opin.sym} -400 -260 0 0 {name=p2 lab=NBIAS}
N -400 -260 -360 -260 {lab=NBIAS}
C {lab_pin.sym} -360 -260 0 1 {name=l72 sig_type=std_logic lab=NBIAS}
C {opin.sym} -400 -220 0 0 {name=p3 lab=PBIAS}
N -400 -220 -360 -220 {lab=PBIAS}
C {lab_pin.sym} -360 -220 0 1 {name=l73 sig_type=std_logic lab=PBIAS}
C {opin.sym} -400 -180 0 0 {name=p4 lab=NCAS}
N -400 -180 -360 -180 {lab=NCAS}
C {lab_pin.sym} -360 -180 0 1 {name=l74 sig_type=std_logic lab=NCAS}
C {opin.sym} -400 -140 0 0 {name=p5 lab=PCAS}
N -400 -140 -360 -140 {lab=PCAS}
C {lab_pin.sym} -360 -140 0 1 {name=l75 sig_type=std_logic lab=PCAS}
C {iopin.sym} -400 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 1900 0 1 {name=p7 lab=VSS}
