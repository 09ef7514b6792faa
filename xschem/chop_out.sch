v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
chop_out.sch  output chopper and level shift
--------------------------------------------} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=FP}
C {lab_pin.sym} 220 130 0 1 {name=l2 lab=HP}
C {lab_pin.sym} 220 100 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=PHA_N}
T {PMOS switch, node at 0.4 to 0.7 V} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MA2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 lab=FN}
C {lab_pin.sym} 480 130 0 1 {name=l6 lab=HN}
C {lab_pin.sym} 480 100 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=PHA_N}
T {matched to MA1} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 740 130 0 1 {name=l10 lab=HN}
C {lab_pin.sym} 740 100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l12 lab=PHB_N}
T {matched to MA1} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=MB2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 lab=FN}
C {lab_pin.sym} 1000 130 0 1 {name=l14 lab=HP}
C {lab_pin.sym} 1000 100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l16 lab=PHB_N}
T {matched to MA1} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RLP w=0.5e-6 l=8000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 1 {name=l17 lab=HP}
C {lab_pin.sym} 200 350 0 1 {name=l18 lab=G2P}
T {level shift, 4.2 MOhm, 0.25 V at 60 nA} 230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 320 0 0 {name=RLN w=0.5e-6 l=8000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 290 0 1 {name=l19 lab=HN}
C {lab_pin.sym} 460 350 0 1 {name=l20 lab=G2N}
T {level shift, matched to RLP} 490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=CLP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=HP}
C {lab_pin.sym} 720 350 0 1 {name=l22 lab=G2P}
T {shift bypass, 2 pF} 750 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 320 0 0 {name=CLN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l23 lab=HN}
C {lab_pin.sym} 980 350 0 1 {name=l24 lab=G2N}
T {shift bypass, 2 pF} 1010 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MDP1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l25 lab=SKP}
C {lab_pin.sym} 220 570 0 1 {name=l26 lab=SKP1}
C {lab_pin.sym} 220 540 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 180 540 0 0 {name=l28 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MDP2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 1 {name=l29 lab=SKP1}
C {lab_pin.sym} 480 570 0 1 {name=l30 lab=SKP2}
C {lab_pin.sym} 480 540 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 540 0 0 {name=l32 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=MDP3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l33 lab=SKP2}
C {lab_pin.sym} 740 570 0 1 {name=l34 lab=SKP3}
C {lab_pin.sym} 740 540 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 700 540 0 0 {name=l36 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 540 0 0 {name=MDP4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l37 lab=SKP3}
C {lab_pin.sym} 1000 570 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1000 540 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 960 540 0 0 {name=l40 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 1020 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MDN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l41 lab=SKN}
C {lab_pin.sym} 220 790 0 1 {name=l42 lab=SKN1}
C {lab_pin.sym} 220 760 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 180 760 0 0 {name=l44 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MDN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 1 {name=l45 lab=SKN1}
C {lab_pin.sym} 480 790 0 1 {name=l46 lab=SKN2}
C {lab_pin.sym} 480 760 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 440 760 0 0 {name=l48 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MDN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 1 {name=l49 lab=SKN2}
C {lab_pin.sym} 740 790 0 1 {name=l50 lab=SKN3}
C {lab_pin.sym} 740 760 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 700 760 0 0 {name=l52 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MDN4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 1 {name=l53 lab=SKN3}
C {lab_pin.sym} 1000 790 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1000 760 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 960 760 0 0 {name=l56 lab=NBIAS}
T {shift sink, 4 stacked units, 60 nA} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l57 lab=G2P}
C {lab_pin.sym} 220 1010 0 1 {name=l58 lab=SKP}
C {lab_pin.sym} 220 980 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 180 980 0 0 {name=l60 lab=PHA}
T {sink chopper, swaps the sink mismatch} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 1 {name=l61 lab=G2N}
C {lab_pin.sym} 480 1010 0 1 {name=l62 lab=SKN}
C {lab_pin.sym} 480 980 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 440 980 0 0 {name=l64 lab=PHA}
T {matched to MC1} 500 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=MC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l65 lab=G2N}
C {lab_pin.sym} 740 1010 0 1 {name=l66 lab=SKP}
C {lab_pin.sym} 740 980 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 700 980 0 0 {name=l68 lab=PHB}
T {matched to MC1} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=MC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 950 0 1 {name=l69 lab=G2P}
C {lab_pin.sym} 1000 1010 0 1 {name=l70 lab=SKN}
C {lab_pin.sym} 1000 980 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 960 980 0 0 {name=l72 lab=PHB}
T {matched to MC1} 1020 920 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=FP}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=FN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=G2P}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=G2N}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=PHA}
C {ipin.sym} -400 0 0 0 {name=p6 lab=PHB}
C {ipin.sym} -400 40 0 0 {name=p7 lab=PHA_N}
C {ipin.sym} -400 80 0 0 {name=p8 lab=PHB_N}
C {ipin.sym} -400 120 0 0 {name=p9 lab=NBIAS}
C {iopin.sym} -400 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VSS}
