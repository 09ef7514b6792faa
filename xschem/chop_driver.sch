v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
chop_driver.sch  non-overlapping chopper phases
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=WANT_A}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=CLK}
T {phase B request gate} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=WANT_A}
C {lab_pin.sym} 480 100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=CHOP_EN}
T {phase B request gate} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=WANT_A}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=WANT_A_S}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 700 100 0 0 {name=l12 lab=CLK}
T {phase B request gate} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=WANT_A_S}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1000 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l16 lab=CHOP_EN}
T {phase B request gate} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 130 0 1 {name=l18 lab=WANT_B}
C {lab_pin.sym} 1260 100 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=WANT_A}
T {inverter} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l21 lab=WANT_B}
C {lab_pin.sym} 1520 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l24 lab=WANT_A}
T {inverter} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MP3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 220 350 0 1 {name=l26 lab=PRE_A_S}
C {lab_pin.sym} 220 320 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=l28 lab=WANT_B}
T {break-before-make, phase A} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MP3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 1 {name=l29 lab=PRE_A_S}
C {lab_pin.sym} 480 350 0 1 {name=l30 lab=PRE_A}
C {lab_pin.sym} 480 320 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 440 320 0 0 {name=l32 lab=PHB}
T {break-before-make, phase A} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MN3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l33 lab=PRE_A}
C {lab_pin.sym} 740 350 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 740 320 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 700 320 0 0 {name=l36 lab=WANT_B}
T {break-before-make, phase A} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MN3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l37 lab=PRE_A}
C {lab_pin.sym} 1000 350 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1000 320 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 960 320 0 0 {name=l40 lab=PHB}
T {break-before-make, phase A} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=MP4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 350 0 1 {name=l42 lab=PRE_B_S}
C {lab_pin.sym} 1260 320 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l44 lab=WANT_A}
T {break-before-make, phase B} 1280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MP4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l45 lab=PRE_B_S}
C {lab_pin.sym} 1520 350 0 1 {name=l46 lab=PRE_B}
C {lab_pin.sym} 1520 320 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1480 320 0 0 {name=l48 lab=PHA}
T {break-before-make, phase B} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MN4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l49 lab=PRE_B}
C {lab_pin.sym} 220 570 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 220 540 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 180 540 0 0 {name=l52 lab=WANT_A}
T {break-before-make, phase B} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MN4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l53 lab=PRE_B}
C {lab_pin.sym} 480 570 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 480 540 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 540 0 0 {name=l56 lab=PHA}
T {break-before-make, phase B} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MP5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 220 790 0 1 {name=l58 lab=DLY_A}
C {lab_pin.sym} 220 760 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 180 760 0 0 {name=l60 lab=PRE_A}
T {long channel, sets the non-overlap} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MN5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 1 {name=l61 lab=DLY_A}
C {lab_pin.sym} 480 790 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 480 760 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 440 760 0 0 {name=l64 lab=PRE_A}
T {long channel, sets the non-overlap} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 740 790 0 1 {name=l66 lab=PHA}
C {lab_pin.sym} 740 760 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 700 760 0 0 {name=l68 lab=DLY_A}
T {phase A driver} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 1 {name=l69 lab=PHA}
C {lab_pin.sym} 1000 790 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1000 760 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 960 760 0 0 {name=l72 lab=DLY_A}
T {phase A driver} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 220 1010 0 1 {name=l74 lab=DLY_B}
C {lab_pin.sym} 220 980 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 180 980 0 0 {name=l76 lab=PRE_B}
T {long channel, sets the non-overlap} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MN7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 1 {name=l77 lab=DLY_B}
C {lab_pin.sym} 480 1010 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 480 980 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440 980 0 0 {name=l80 lab=PRE_B}
T {long channel, sets the non-overlap} 500 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 980 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 740 1010 0 1 {name=l82 lab=PHB}
C {lab_pin.sym} 740 980 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 700 980 0 0 {name=l84 lab=DLY_B}
T {phase B driver} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 950 0 1 {name=l85 lab=PHB}
C {lab_pin.sym} 1000 1010 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1000 980 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 960 980 0 0 {name=l88 lab=DLY_B}
T {phase B driver} 1020 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 220 1230 0 1 {name=l90 lab=PHA_N}
C {lab_pin.sym} 220 1200 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l92 lab=PHA}
T {complement for PMOS switches} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l93 lab=PHA_N}
C {lab_pin.sym} 480 1230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 480 1200 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=l96 lab=PHA}
T {complement for PMOS switches} 500 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 740 1230 0 1 {name=l98 lab=PHB_N}
C {lab_pin.sym} 740 1200 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 700 1200 0 0 {name=l100 lab=PHB}
T {complement for PMOS switches} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l101 lab=PHB_N}
C {lab_pin.sym} 1000 1230 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1000 1200 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 960 1200 0 0 {name=l104 lab=PHB}
T {complement for PMOS switches} 1020 1140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=CHOP_EN}
C {opin.sym} -400 -120 0 0 {name=p3 lab=PHA}
C {opin.sym} -400 -80 0 0 {name=p4 lab=PHB}
C {opin.sym} -400 -40 0 0 {name=p5 lab=PHA_N}
C {opin.sym} -400 0 0 0 {name=p6 lab=PHB_N}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p8 lab=VSS}
