v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
chop_driver.sch  non-overlapping chop phases
--------------------------------------------} -260 -160 0 0 0.2 0.2 {}
N -200 0 -100 0 {lab=VDD}
N -100 0 150 0 {lab=VDD}
N 150 0 350 0 {lab=VDD}
N 350 0 650 0 {lab=VDD}
N 650 0 950 0 {lab=VDD}
N 950 0 1550 0 {lab=VDD}
N 1550 0 1950 0 {lab=VDD}
N 1950 0 2350 0 {lab=VDD}
N 2350 0 2550 0 {lab=VDD}
N -100 0 -100 600 {lab=VDD}
N -100 600 950 600 {lab=VDD}
N 950 600 1550 600 {lab=VDD}
N 1550 600 1950 600 {lab=VDD}
N 1950 600 2350 600 {lab=VDD}
N 2350 600 2550 600 {lab=VDD}
N 0 460 250 460 {lab=VSS}
N 250 460 650 460 {lab=VSS}
N 650 460 950 460 {lab=VSS}
N 950 460 1200 460 {lab=VSS}
N 1200 460 1550 460 {lab=VSS}
N 1550 460 1950 460 {lab=VSS}
N 1950 460 2350 460 {lab=VSS}
N 2350 460 2600 460 {lab=VSS}
N 2600 460 2600 1060 {lab=VSS}
N -200 1060 950 1060 {lab=VSS}
N 950 1060 1200 1060 {lab=VSS}
N 1200 1060 1550 1060 {lab=VSS}
N 1550 1060 1950 1060 {lab=VSS}
N 1950 1060 2350 1060 {lab=VSS}
N 2350 1060 2600 1060 {lab=VSS}
N 150 80 160 80 {lab=VDD}
N 160 80 160 50 {lab=VDD}
N 160 50 150 50 {lab=VDD}
N 350 80 340 80 {lab=VDD}
N 340 80 340 50 {lab=VDD}
N 340 50 350 50 {lab=VDD}
N 250 280 260 280 {lab=VSS}
N 260 280 260 330 {lab=VSS}
N 250 380 260 380 {lab=VSS}
N 260 380 260 410 {lab=VSS}
N 260 410 250 410 {lab=VSS}
N 150 50 150 0 {lab=VDD}
N 350 50 350 0 {lab=VDD}
N 150 110 150 160 {lab=WANT_A}
N 150 160 250 160 {lab=WANT_A}
N 250 160 350 160 {lab=WANT_A}
N 350 160 350 110 {lab=WANT_A}
N 250 160 250 250 {lab=WANT_A}
N 250 310 250 335 {lab=WANT_A_S}
N 250 335 250 350 {lab=WANT_A_S}
N 250 410 250 460 {lab=VSS}
N -200 180 70 180 {lab=CLK}
N 110 80 70 80 {lab=CLK}
N 70 80 70 180 {lab=CLK}
N 70 180 70 280 {lab=CLK}
N 70 280 210 280 {lab=CLK}
N -200 380 210 380 {lab=CHOP_EN}
N 650 80 660 80 {lab=VDD}
N 660 80 660 50 {lab=VDD}
N 660 50 650 50 {lab=VDD}
N 650 340 660 340 {lab=VSS}
N 660 340 660 370 {lab=VSS}
N 660 370 650 370 {lab=VSS}
N 650 50 650 0 {lab=VDD}
N 650 370 650 460 {lab=VSS}
N 650 110 650 210 {lab=WANT_B}
N 650 210 650 310 {lab=WANT_B}
N 610 80 590 80 {lab=WANT_A}
N 590 80 590 160 {lab=WANT_A}
N 590 160 590 340 {lab=WANT_A}
N 590 340 610 340 {lab=WANT_A}
N 350 160 440 160 {lab=WANT_A}
N 440 160 450 160 {lab=WANT_A}
N 450 160 590 160 {lab=WANT_A}
N 950 80 960 80 {lab=VDD}
N 960 80 960 50 {lab=VDD}
N 960 50 950 50 {lab=VDD}
N 950 200 940 200 {lab=VDD}
N 940 200 940 150 {lab=VDD}
N 950 370 960 370 {lab=VSS}
N 960 370 960 400 {lab=VSS}
N 960 400 950 400 {lab=VSS}
N 1200 370 1210 370 {lab=VSS}
N 1210 370 1210 400 {lab=VSS}
N 1210 400 1200 400 {lab=VSS}
N 950 50 950 0 {lab=VDD}
N 950 110 950 125 {lab=PRE_A_S}
N 950 125 950 170 {lab=PRE_A_S}
N 950 230 950 290 {lab=PRE_A}
N 950 290 1200 290 {lab=PRE_A}
N 1200 290 1200 340 {lab=PRE_A}
N 950 290 950 340 {lab=PRE_A}
N 950 400 950 460 {lab=VSS}
N 1200 400 1200 460 {lab=VSS}
N 910 80 890 80 {lab=WANT_B}
N 890 80 890 210 {lab=WANT_B}
N 890 210 890 370 {lab=WANT_B}
N 890 370 910 370 {lab=WANT_B}
N 950 680 960 680 {lab=VDD}
N 960 680 960 650 {lab=VDD}
N 960 650 950 650 {lab=VDD}
N 950 800 940 800 {lab=VDD}
N 940 800 940 750 {lab=VDD}
N 950 970 960 970 {lab=VSS}
N 960 970 960 1000 {lab=VSS}
N 960 1000 950 1000 {lab=VSS}
N 1200 970 1210 970 {lab=VSS}
N 1210 970 1210 1000 {lab=VSS}
N 1210 1000 1200 1000 {lab=VSS}
N 950 650 950 600 {lab=VDD}
N 950 710 950 725 {lab=PRE_B_S}
N 950 725 950 770 {lab=PRE_B_S}
N 950 830 950 890 {lab=PRE_B}
N 950 890 1200 890 {lab=PRE_B}
N 1200 890 1200 940 {lab=PRE_B}
N 950 890 950 940 {lab=PRE_B}
N 950 1000 950 1060 {lab=VSS}
N 1200 1000 1200 1060 {lab=VSS}
N 910 680 890 680 {lab=WANT_A}
N 890 680 890 810 {lab=WANT_A}
N 890 810 890 970 {lab=WANT_A}
N 890 970 910 970 {lab=WANT_A}
N 650 210 800 210 {lab=WANT_B}
N 800 210 890 210 {lab=WANT_B}
N 450 160 450 810 {lab=WANT_A}
N 450 810 890 810 {lab=WANT_A}
N 1550 80 1560 80 {lab=VDD}
N 1560 80 1560 50 {lab=VDD}
N 1560 50 1550 50 {lab=VDD}
N 1550 340 1560 340 {lab=VSS}
N 1560 340 1560 370 {lab=VSS}
N 1560 370 1550 370 {lab=VSS}
N 1550 50 1550 0 {lab=VDD}
N 1550 370 1550 460 {lab=VSS}
N 1550 110 1550 210 {lab=DLY_A}
N 1550 210 1550 310 {lab=DLY_A}
N 1510 80 1490 80 {lab=PRE_A}
N 1490 80 1490 210 {lab=PRE_A}
N 1490 210 1490 340 {lab=PRE_A}
N 1490 340 1510 340 {lab=PRE_A}
N 1950 80 1960 80 {lab=VDD}
N 1960 80 1960 50 {lab=VDD}
N 1960 50 1950 50 {lab=VDD}
N 1950 340 1960 340 {lab=VSS}
N 1960 340 1960 370 {lab=VSS}
N 1960 370 1950 370 {lab=VSS}
N 1950 50 1950 0 {lab=VDD}
N 1950 370 1950 460 {lab=VSS}
N 1950 110 1950 210 {lab=PHA}
N 1950 210 1950 310 {lab=PHA}
N 1910 80 1890 80 {lab=DLY_A}
N 1890 80 1890 210 {lab=DLY_A}
N 1890 210 1890 340 {lab=DLY_A}
N 1890 340 1910 340 {lab=DLY_A}
N 2350 80 2360 80 {lab=VDD}
N 2360 80 2360 50 {lab=VDD}
N 2360 50 2350 50 {lab=VDD}
N 2350 340 2360 340 {lab=VSS}
N 2360 340 2360 370 {lab=VSS}
N 2360 370 2350 370 {lab=VSS}
N 2350 50 2350 0 {lab=VDD}
N 2350 370 2350 460 {lab=VSS}
N 2350 110 2350 210 {lab=PHA_N}
N 2350 210 2350 310 {lab=PHA_N}
N 2310 80 2290 80 {lab=PHA}
N 2290 80 2290 210 {lab=PHA}
N 2290 210 2290 340 {lab=PHA}
N 2290 340 2310 340 {lab=PHA}
N 1200 290 1300 290 {lab=PRE_A}
N 1300 290 1300 210 {lab=PRE_A}
N 1300 210 1400 210 {lab=PRE_A}
N 1400 210 1490 210 {lab=PRE_A}
N 1550 210 1700 210 {lab=DLY_A}
N 1700 210 1890 210 {lab=DLY_A}
N 1950 210 2100 210 {lab=PHA}
N 2100 210 2290 210 {lab=PHA}
N 1550 680 1560 680 {lab=VDD}
N 1560 680 1560 650 {lab=VDD}
N 1560 650 1550 650 {lab=VDD}
N 1550 940 1560 940 {lab=VSS}
N 1560 940 1560 970 {lab=VSS}
N 1560 970 1550 970 {lab=VSS}
N 1550 650 1550 600 {lab=VDD}
N 1550 970 1550 1060 {lab=VSS}
N 1550 710 1550 810 {lab=DLY_B}
N 1550 810 1550 910 {lab=DLY_B}
N 1510 680 1490 680 {lab=PRE_B}
N 1490 680 1490 810 {lab=PRE_B}
N 1490 810 1490 940 {lab=PRE_B}
N 1490 940 1510 940 {lab=PRE_B}
N 1950 680 1960 680 {lab=VDD}
N 1960 680 1960 650 {lab=VDD}
N 1960 650 1950 650 {lab=VDD}
N 1950 940 1960 940 {lab=VSS}
N 1960 940 1960 970 {lab=VSS}
N 1960 970 1950 970 {lab=VSS}
N 1950 650 1950 600 {lab=VDD}
N 1950 970 1950 1060 {lab=VSS}
N 1950 710 1950 810 {lab=PHB}
N 1950 810 1950 910 {lab=PHB}
N 1910 680 1890 680 {lab=DLY_B}
N 1890 680 1890 810 {lab=DLY_B}
N 1890 810 1890 940 {lab=DLY_B}
N 1890 940 1910 940 {lab=DLY_B}
N 2350 680 2360 680 {lab=VDD}
N 2360 680 2360 650 {lab=VDD}
N 2360 650 2350 650 {lab=VDD}
N 2350 940 2360 940 {lab=VSS}
N 2360 940 2360 970 {lab=VSS}
N 2360 970 2350 970 {lab=VSS}
N 2350 650 2350 600 {lab=VDD}
N 2350 970 2350 1060 {lab=VSS}
N 2350 710 2350 810 {lab=PHB_N}
N 2350 810 2350 910 {lab=PHB_N}
N 2310 680 2290 680 {lab=PHB}
N 2290 680 2290 810 {lab=PHB}
N 2290 810 2290 940 {lab=PHB}
N 2290 940 2310 940 {lab=PHB}
N 1200 890 1300 890 {lab=PRE_B}
N 1300 890 1300 810 {lab=PRE_B}
N 1300 810 1400 810 {lab=PRE_B}
N 1400 810 1490 810 {lab=PRE_B}
N 1550 810 1700 810 {lab=DLY_B}
N 1700 810 1890 810 {lab=DLY_B}
N 1950 810 2100 810 {lab=PHB}
N 2100 810 2290 810 {lab=PHB}
N 2800 160 2760 160 {lab=PHA}
N 2800 260 2760 260 {lab=PHA_N}
N 2800 760 2760 760 {lab=PHB}
N 2800 860 2760 860 {lab=PHB_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 80 0 0 {name=MP1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase B
request gate} 95 24 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 80 0 1 {name=MP1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase B
request gate} 410 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 390 80 0 1 {name=l1 sig_type=std_logic lab=CHOP_EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 280 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 330 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {phase B
request gate} 345 252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 380 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase B
request gate} 345 352 0 0 0.2 0.2 {}
C {lab_wire.sym} 250 335 0 0 {name=l3 sig_type=std_logic lab=WANT_A_S}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 80 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 745 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 340 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 745 312 0 0 0.2 0.2 {}
C {lab_wire.sym} 440 160 0 0 {name=l4 sig_type=std_logic lab=WANT_A}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 80 0 0 {name=MP3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {break-before-
make, phase A} 1045 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 200 0 1 {name=MP3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 150 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {break-before-
make, phase A} 1065 172 0 0 0.2 0.2 {}
C {lab_pin.sym} 990 200 0 1 {name=l6 sig_type=std_logic lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 370 0 0 {name=MN3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {break-before-
make, phase A} 1045 342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 370 0 0 {name=MN3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {break-before-
make, phase A} 1295 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 370 0 0 {name=l7 sig_type=std_logic lab=PHB}
C {lab_wire.sym} 950 125 0 0 {name=l8 sig_type=std_logic lab=PRE_A_S}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 680 0 0 {name=MP4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {break-before-
make, phase B} 1045 652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 800 0 1 {name=MP4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {break-before-
make, phase B} 1065 772 0 0 0.2 0.2 {}
C {lab_pin.sym} 990 800 0 1 {name=l10 sig_type=std_logic lab=PHA}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 970 0 0 {name=MN4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {break-before-
make, phase B} 1045 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 970 0 0 {name=MN4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {break-before-
make, phase B} 1295 942 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 970 0 0 {name=l11 sig_type=std_logic lab=PHA}
C {lab_wire.sym} 950 725 0 0 {name=l12 sig_type=std_logic lab=PRE_B_S}
C {lab_wire.sym} 800 210 0 0 {name=l13 sig_type=std_logic lab=WANT_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 80 0 0 {name=MP5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel,
sets the non-
overlap} 1645 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 340 0 0 {name=MN5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel,
sets the non-
overlap} 1645 312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 80 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase A driver} 2045 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 340 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase A driver} 2045 312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 80 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement for
PMOS switches} 2445 52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 340 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement for
PMOS switches} 2445 312 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 210 0 0 {name=l14 sig_type=std_logic lab=PRE_A}
C {lab_wire.sym} 1700 210 0 0 {name=l15 sig_type=std_logic lab=DLY_A}
C {lab_wire.sym} 2100 210 0 0 {name=l16 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 2350 210 0 1 {name=l17 sig_type=std_logic lab=PHA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 680 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel,
sets the non-
overlap} 1645 652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 940 0 0 {name=MN7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel,
sets the non-
overlap} 1645 912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 680 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase B driver} 2045 652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 940 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase B driver} 2045 912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 680 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement for
PMOS switches} 2445 652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 940 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement for
PMOS switches} 2445 912 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 810 0 0 {name=l18 sig_type=std_logic lab=PRE_B}
C {lab_wire.sym} 1700 810 0 0 {name=l19 sig_type=std_logic lab=DLY_B}
C {lab_wire.sym} 2100 810 0 0 {name=l20 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2350 810 0 1 {name=l21 sig_type=std_logic lab=PHB_N}
C {lab_pin.sym} 2760 160 0 0 {name=l22 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 2760 260 0 0 {name=l23 sig_type=std_logic lab=PHA_N}
C {lab_pin.sym} 2760 760 0 0 {name=l24 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2760 860 0 0 {name=l25 sig_type=std_logic lab=PHB_N}
C {ipin.sym} -200 180 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 380 0 0 {name=p2 lab=CHOP_EN}
C {opin.sym} 2800 160 0 0 {name=p3 lab=PHA}
C {opin.sym} 2800 760 0 0 {name=p4 lab=PHB}
C {opin.sym} 2800 260 0 0 {name=p5 lab=PHA_N}
C {opin.sym} 2800 860 0 0 {name=p6 lab=PHB_N}
C {iopin.sym} -200 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 1060 0 1 {name=p8 lab=VSS}
