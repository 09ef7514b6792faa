v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fc_stage.sch  PMOS-input folded cascode
--------------------------------------------} -260 -160 0 0 0.2 0.2 {}
N -200 0 200 0 {lab=VDD}
N 200 0 210 0 {lab=VDD}
N 210 0 600 0 {lab=VDD}
N 600 0 610 0 {lab=VDD}
N 610 0 1000 0 {lab=VDD}
N 1000 0 1390 0 {lab=VDD}
N 1390 0 1400 0 {lab=VDD}
N 1400 0 1790 0 {lab=VDD}
N 1790 0 1800 0 {lab=VDD}
N 1800 0 2200 0 {lab=VDD}
N -200 900 600 900 {lab=VSS}
N 600 900 800 900 {lab=VSS}
N 800 900 1200 900 {lab=VSS}
N 1200 900 1400 900 {lab=VSS}
N 1400 900 2200 900 {lab=VSS}
N 200 80 210 80 {lab=VDD}
N 200 110 200 128 {lab=UN1}
N 200 128 200 140 {lab=UN1}
N 200 170 210 170 {lab=VDD}
N 200 200 200 218 {lab=UN2}
N 200 218 200 230 {lab=UN2}
N 200 260 210 260 {lab=VDD}
N 200 290 200 308 {lab=UN3}
N 200 308 200 320 {lab=UN3}
N 200 350 210 350 {lab=VDD}
N 200 50 200 0 {lab=VDD}
N 210 350 210 260 {lab=VDD}
N 210 260 210 170 {lab=VDD}
N 210 170 210 80 {lab=VDD}
N 210 80 210 0 {lab=VDD}
N 200 380 200 440 {lab=FN}
N 600 80 610 80 {lab=VDD}
N 600 50 600 0 {lab=VDD}
N 600 220 610 220 {lab=VDD}
N 610 220 610 80 {lab=VDD}
N 610 80 610 0 {lab=VDD}
N 600 110 600 160 {lab=SRCN}
N 600 160 600 190 {lab=SRCN}
N 600 250 600 440 {lab=FN}
N 600 440 600 490 {lab=FN}
N 200 440 600 440 {lab=FN}
N 600 520 610 520 {lab=VSS}
N 610 520 610 470 {lab=VSS}
N 600 550 600 640 {lab=FOLDN}
N 600 640 600 730 {lab=FOLDN}
N 600 640 720 640 {lab=FOLDN}
N 720 640 800 640 {lab=FOLDN}
N 800 640 900 640 {lab=FOLDN}
N 900 640 900 250 {lab=FOLDN}
N 600 760 610 760 {lab=VSS}
N 600 790 600 810 {lab=SKN}
N 600 840 610 840 {lab=VSS}
N 610 840 610 870 {lab=VSS}
N 610 870 600 870 {lab=VSS}
N 600 870 600 900 {lab=VSS}
N 800 760 810 760 {lab=VSS}
N 800 790 800 810 {lab=SCN}
N 800 840 810 840 {lab=VSS}
N 810 840 810 870 {lab=VSS}
N 810 870 800 870 {lab=VSS}
N 800 870 800 900 {lab=VSS}
N 800 640 800 730 {lab=FOLDN}
N 1800 80 1790 80 {lab=VDD}
N 1800 110 1800 128 {lab=UP1}
N 1800 128 1800 140 {lab=UP1}
N 1800 170 1790 170 {lab=VDD}
N 1800 200 1800 218 {lab=UP2}
N 1800 218 1800 230 {lab=UP2}
N 1800 260 1790 260 {lab=VDD}
N 1800 290 1800 308 {lab=UP3}
N 1800 308 1800 320 {lab=UP3}
N 1800 350 1790 350 {lab=VDD}
N 1800 50 1800 0 {lab=VDD}
N 1790 350 1790 260 {lab=VDD}
N 1790 260 1790 170 {lab=VDD}
N 1790 170 1790 80 {lab=VDD}
N 1790 80 1790 0 {lab=VDD}
N 1800 380 1800 440 {lab=FP}
N 1400 80 1390 80 {lab=VDD}
N 1400 50 1400 0 {lab=VDD}
N 1400 220 1390 220 {lab=VDD}
N 1390 220 1390 80 {lab=VDD}
N 1390 80 1390 0 {lab=VDD}
N 1400 110 1400 160 {lab=SRCP}
N 1400 160 1400 190 {lab=SRCP}
N 1400 250 1400 440 {lab=FP}
N 1400 440 1400 490 {lab=FP}
N 1800 440 1400 440 {lab=FP}
N 1400 520 1390 520 {lab=VSS}
N 1390 520 1390 470 {lab=VSS}
N 1400 550 1400 640 {lab=FOLDP}
N 1400 640 1400 730 {lab=FOLDP}
N 1400 640 1320 640 {lab=FOLDP}
N 1320 640 1200 640 {lab=FOLDP}
N 1200 640 1100 640 {lab=FOLDP}
N 1100 640 1100 250 {lab=FOLDP}
N 1400 760 1390 760 {lab=VSS}
N 1400 790 1400 810 {lab=SKP}
N 1400 840 1390 840 {lab=VSS}
N 1390 840 1390 870 {lab=VSS}
N 1390 870 1400 870 {lab=VSS}
N 1400 870 1400 900 {lab=VSS}
N 1200 760 1190 760 {lab=VSS}
N 1200 790 1200 810 {lab=SCP}
N 1200 840 1190 840 {lab=VSS}
N 1190 840 1190 870 {lab=VSS}
N 1190 870 1200 870 {lab=VSS}
N 1200 870 1200 900 {lab=VSS}
N 1200 640 1200 730 {lab=FOLDP}
N 1000 80 1010 80 {lab=VDD}
N 1010 80 1010 50 {lab=VDD}
N 1010 50 1000 50 {lab=VDD}
N 1000 50 1000 0 {lab=VDD}
N 1000 110 1000 160 {lab=TAIL}
N 900 190 900 160 {lab=TAIL}
N 900 160 1000 160 {lab=TAIL}
N 1000 160 1060 160 {lab=TAIL}
N 1060 160 1100 160 {lab=TAIL}
N 1100 160 1100 190 {lab=TAIL}
N 900 220 910 220 {lab=VDD}
N 910 220 910 270 {lab=VDD}
N 1100 220 1090 220 {lab=VDD}
N 1090 220 1090 270 {lab=VDD}
N -200 440 200 440 {lab=FN}
N 2200 440 1800 440 {lab=FP}
N -200 1000 -160 1000 {lab=XP}
N -200 1040 -160 1040 {lab=XN}
N -200 1080 -160 1080 {lab=CMC}
N -200 1120 -160 1120 {lab=NBIAS}
N -200 1160 -160 1160 {lab=PBIAS}
N -200 1200 -160 1200 {lab=NCAS}
N -200 1240 -160 1240 {lab=PCAS}
N -200 1280 -160 1280 {lab=FOLDP}
N -200 1320 -160 1320 {lab=FOLDN}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 80 0 0 {name=MUN1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 295 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 80 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 200 128 0 0 {name=l2 sig_type=std_logic lab=UN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 170 0 0 {name=MUN2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 295 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 170 0 0 {name=l3 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 200 218 0 0 {name=l4 sig_type=std_logic lab=UN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 260 0 0 {name=MUN3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 295 232 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 260 0 0 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 200 308 0 0 {name=l6 sig_type=std_logic lab=UN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 350 0 0 {name=MUN4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 295 322 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 350 0 0 {name=l7 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 80 0 0 {name=MBN l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {branch source, 3
units, 0.75 uA} 695 118 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 80 0 0 {name=l8 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 220 0 0 {name=MQN l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode, 3
units} 695 192 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 220 0 0 {name=l9 sig_type=std_logic lab=PCAS}
C {lab_wire.sym} 600 160 0 0 {name=l10 sig_type=std_logic lab=SRCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=MKN l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 610 470 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {NMOS cascode, long
for gain} 695 492 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 520 0 0 {name=l12 sig_type=std_logic lab=NCAS}
C {lab_wire.sym} 720 640 0 0 {name=l13 sig_type=std_logic lab=FOLDN}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 760 0 0 {name=MSN l=4u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 24 units over
24 stacked, 3 uA,
4x area for flicker} 480 770 0 1 0.2 0.2 {}
C {lab_pin.sym} 560 760 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 610 760 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 800 0 0 {name=l45 sig_type=std_logic lab=SKN}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 840 0 0 {name=MSN2 l=4u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked sink unit,
matched to MSN} 480 850 0 1 0.2 0.2 {}
C {lab_pin.sym} 560 840 0 0 {name=l46 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 760 0 0 {name=MCN l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMFB share, 6 over
6 stacked, 0.75 uA} 830 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 760 0 0 {name=l15 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 810 760 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 800 800 0 0 {name=l48 sig_type=std_logic lab=SCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 840 0 0 {name=MCN2 l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 840 0 0 {name=l49 sig_type=std_logic lab=CMC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 80 0 1 {name=MUP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 1705 52 0 1 0.2 0.2 {}
C {lab_pin.sym} 1840 80 0 1 {name=l16 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 1800 128 0 1 {name=l17 sig_type=std_logic lab=UP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 170 0 1 {name=MUP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 1705 142 0 1 0.2 0.2 {}
C {lab_pin.sym} 1840 170 0 1 {name=l18 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 1800 218 0 1 {name=l19 sig_type=std_logic lab=UP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 1 {name=MUP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 1705 232 0 1 0.2 0.2 {}
C {lab_pin.sym} 1840 260 0 1 {name=l20 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 1800 308 0 1 {name=l21 sig_type=std_logic lab=UP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 350 0 1 {name=MUP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level-shift source,
4 stacked units, 60
nA} 1705 322 0 1 0.2 0.2 {}
C {lab_pin.sym} 1840 350 0 1 {name=l22 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 80 0 1 {name=MBP l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {branch source, 3
units, 0.75 uA} 1305 118 0 1 0.2 0.2 {}
C {lab_pin.sym} 1440 80 0 1 {name=l23 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 220 0 1 {name=MQP l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode, 3
units} 1305 192 0 1 0.2 0.2 {}
C {lab_pin.sym} 1440 220 0 1 {name=l24 sig_type=std_logic lab=PCAS}
C {lab_wire.sym} 1400 160 0 1 {name=l25 sig_type=std_logic lab=SRCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 520 0 1 {name=MKP l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1390 470 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {NMOS cascode, long
for gain} 1305 492 0 1 0.2 0.2 {}
C {lab_pin.sym} 1440 520 0 1 {name=l27 sig_type=std_logic lab=NCAS}
C {lab_wire.sym} 1320 640 0 0 {name=l28 sig_type=std_logic lab=FOLDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 760 0 1 {name=MSP l=4u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, 24 units over
24 stacked, 3 uA,
4x area for flicker} 1520 770 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 760 0 1 {name=l29 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1390 760 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1400 800 0 1 {name=l51 sig_type=std_logic lab=SKP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 840 0 1 {name=MSP2 l=4u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked sink unit,
matched to MSP} 1520 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 840 0 1 {name=l52 sig_type=std_logic lab=NBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 760 0 1 {name=MCP l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMFB share, 6 over
6 stacked, 0.75 uA} 1170 780 0 1 0.2 0.2 {}
C {lab_pin.sym} 1240 760 0 1 {name=l30 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1190 760 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1200 800 0 1 {name=l54 sig_type=std_logic lab=SCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 840 0 1 {name=MCP2 l=4u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 840 0 1 {name=l55 sig_type=std_logic lab=CMC}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 80 0 0 {name=MT l=4u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 24 units,
6 uA for input
gm (noise)} 1095 52 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 80 0 0 {name=l31 sig_type=std_logic lab=PBIAS}
C {lab_wire.sym} 1060 160 0 0 {name=l32 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=M1 l=2u w=384u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 910 270 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {input, 3 uA deep weak
inversion, 16 fingers
24u/2u, 768 um2 for
flicker at 20 kHz} 915 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 220 0 0 {name=l34 sig_type=std_logic lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 1 {name=M2 l=2u w=384u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1090 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {input, matched to M1} 1085 400 0 1 0.2 0.2 {}
C {lab_pin.sym} 1140 220 0 1 {name=l36 sig_type=std_logic lab=XN}
C {lab_pin.sym} -160 1000 0 1 {name=l37 sig_type=std_logic lab=XP}
C {lab_pin.sym} -160 1040 0 1 {name=l38 sig_type=std_logic lab=XN}
C {lab_pin.sym} -160 1080 0 1 {name=l39 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -160 1120 0 1 {name=l40 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -160 1160 0 1 {name=l41 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -160 1200 0 1 {name=l42 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -160 1240 0 1 {name=l43 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -160 1280 0 1 {name=l44 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -160 1320 0 1 {name=l45 sig_type=std_logic lab=FOLDN}
C {ipin.sym} -200 1000 0 0 {name=p1 lab=XP}
C {ipin.sym} -200 1040 0 0 {name=p2 lab=XN}
C {opin.sym} 2200 440 0 0 {name=p3 lab=FP}
C {opin.sym} -200 440 0 1 {name=p4 lab=FN}
C {iopin.sym} -200 1280 0 1 {name=p12 lab=FOLDP}
C {iopin.sym} -200 1320 0 1 {name=p13 lab=FOLDN}
C {ipin.sym} -200 1080 0 0 {name=p5 lab=CMC}
C {ipin.sym} -200 1120 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -200 1160 0 0 {name=p7 lab=PBIAS}
C {ipin.sym} -200 1200 0 0 {name=p8 lab=NCAS}
C {ipin.sym} -200 1240 0 0 {name=p9 lab=PCAS}
C {iopin.sym} -200 0 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 900 0 1 {name=p11 lab=VSS}
