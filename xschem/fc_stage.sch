v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fc_stage.sch  PMOS-input folded cascode
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MT l=4u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=PBIAS}
T {tail, 24 units, 6 uA for input gm (noise)} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=M1 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=FOLDN}
C {lab_pin.sym} 480 100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=XP}
T {input, 3 uA deep weak inversion, 128 um2 for offset} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=M2 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=FOLDP}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l12 lab=XN}
T {input, matched to M1} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MSP l=4u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l13 lab=FOLDP}
C {lab_pin.sym} 220 350 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 220 320 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 180 320 0 0 {name=l16 lab=NBIAS}
T {sink, 12 units, 3 uA} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MCP l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 1 {name=l17 lab=FOLDP}
C {lab_pin.sym} 480 350 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 480 320 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 320 0 0 {name=l20 lab=CMC}
T {CMFB share, 3 units, 0.75 uA} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MKP l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 740 350 0 1 {name=l22 lab=FOLDP}
C {lab_pin.sym} 740 320 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 320 0 0 {name=l24 lab=NCAS}
T {NMOS cascode, long for gain} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 320 0 0 {name=MQP l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l25 lab=SRCP}
C {lab_pin.sym} 1000 350 0 1 {name=l26 lab=FP}
C {lab_pin.sym} 1000 320 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 960 320 0 0 {name=l28 lab=PCAS}
T {PMOS cascode, 3 units} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=MBP l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1260 350 0 1 {name=l30 lab=SRCP}
C {lab_pin.sym} 1260 320 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 320 0 0 {name=l32 lab=PBIAS}
T {branch source, 3 units, 0.75 uA} 1280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MUP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1520 350 0 1 {name=l34 lab=UP1}
C {lab_pin.sym} 1520 320 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1480 320 0 0 {name=l36 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MUP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l37 lab=UP1}
C {lab_pin.sym} 220 570 0 1 {name=l38 lab=UP2}
C {lab_pin.sym} 220 540 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 180 540 0 0 {name=l40 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MUP3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l41 lab=UP2}
C {lab_pin.sym} 480 570 0 1 {name=l42 lab=UP3}
C {lab_pin.sym} 480 540 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 440 540 0 0 {name=l44 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MUP4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l45 lab=UP3}
C {lab_pin.sym} 740 570 0 1 {name=l46 lab=FP}
C {lab_pin.sym} 740 540 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 700 540 0 0 {name=l48 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MSN l=4u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l49 lab=FOLDN}
C {lab_pin.sym} 220 790 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 180 760 0 0 {name=l52 lab=NBIAS}
T {sink, 12 units, 3 uA} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MCN l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 1 {name=l53 lab=FOLDN}
C {lab_pin.sym} 480 790 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 480 760 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 760 0 0 {name=l56 lab=CMC}
T {CMFB share, 3 units, 0.75 uA} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MKN l=8u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l57 lab=FN}
C {lab_pin.sym} 740 790 0 1 {name=l58 lab=FOLDN}
C {lab_pin.sym} 740 760 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 700 760 0 0 {name=l60 lab=NCAS}
T {NMOS cascode, long for gain} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 760 0 0 {name=MQN l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 1 {name=l61 lab=SRCN}
C {lab_pin.sym} 1000 790 0 1 {name=l62 lab=FN}
C {lab_pin.sym} 1000 760 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 960 760 0 0 {name=l64 lab=PCAS}
T {PMOS cascode, 3 units} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 760 0 0 {name=MBN l=4u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1260 790 0 1 {name=l66 lab=SRCN}
C {lab_pin.sym} 1260 760 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 760 0 0 {name=l68 lab=PBIAS}
T {branch source, 3 units, 0.75 uA} 1280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=MUN1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1520 790 0 1 {name=l70 lab=UN1}
C {lab_pin.sym} 1520 760 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1480 760 0 0 {name=l72 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MUN2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l73 lab=UN1}
C {lab_pin.sym} 220 1010 0 1 {name=l74 lab=UN2}
C {lab_pin.sym} 220 980 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 180 980 0 0 {name=l76 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 980 0 0 {name=MUN3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 1 {name=l77 lab=UN2}
C {lab_pin.sym} 480 1010 0 1 {name=l78 lab=UN3}
C {lab_pin.sym} 480 980 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 440 980 0 0 {name=l80 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 500 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 980 0 0 {name=MUN4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l81 lab=UN3}
C {lab_pin.sym} 740 1010 0 1 {name=l82 lab=FN}
C {lab_pin.sym} 740 980 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 700 980 0 0 {name=l84 lab=PBIAS}
T {level-shift source, 4 stacked units, 60 nA} 760 920 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=XP}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=XN}
C {opin.sym} -400 -120 0 0 {name=p3 lab=FP}
C {opin.sym} -400 -80 0 0 {name=p4 lab=FN}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 0 0 0 {name=p6 lab=NBIAS}
C {ipin.sym} -400 40 0 0 {name=p7 lab=PBIAS}
C {ipin.sym} -400 80 0 0 {name=p8 lab=NCAS}
C {ipin.sym} -400 120 0 0 {name=p9 lab=PCAS}
C {iopin.sym} -400 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VSS}
