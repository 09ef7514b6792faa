v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
chop_out.sch  output chopper and level shift
--------------------------------------------} -260 -100 0 0 0.2 0.2 {}
N 0 200 10 200 {lab=VDD}
N 10 200 10 150 {lab=VDD}
N 300 200 310 200 {lab=VDD}
N 310 200 310 150 {lab=VDD}
N 700 200 690 200 {lab=VDD}
N 690 200 690 150 {lab=VDD}
N 1000 200 990 200 {lab=VDD}
N 990 200 990 150 {lab=VDD}
N -200 100 0 100 {lab=FP}
N 0 100 300 100 {lab=FP}
N 0 100 0 170 {lab=FP}
N 300 100 300 170 {lab=FP}
N -200 60 700 60 {lab=FN}
N 700 60 1000 60 {lab=FN}
N 700 60 700 170 {lab=FN}
N 1000 60 1000 170 {lab=FN}
N 0 230 0 330 {lab=HP}
N 0 330 0 560 {lab=HP}
N 1000 230 1000 310 {lab=HN}
N 1000 310 1000 340 {lab=HN}
N 300 230 300 250 {lab=HN}
N 300 250 1000 310 {lab=HN}
N 700 230 700 250 {lab=HP}
N 700 250 0 330 {lab=HP}
N 0 560 1180 560 {lab=HP}
N 1180 560 1700 560 {lab=HP}
N 1700 560 1950 560 {lab=HP}
N 1000 340 1180 340 {lab=HN}
N 1180 340 1300 340 {lab=HN}
N 1300 340 1550 340 {lab=HN}
N 1300 340 1300 370 {lab=HN}
N 1550 340 1550 370 {lab=HN}
N 1300 430 1300 470 {lab=G2N}
N 1300 470 1550 470 {lab=G2N}
N 1550 470 1550 430 {lab=G2N}
N 1700 560 1700 590 {lab=HP}
N 1950 560 1950 590 {lab=HP}
N 1700 650 1700 690 {lab=G2P}
N 1700 690 1950 690 {lab=G2P}
N 1950 690 2150 690 {lab=G2P}
N 2150 690 2150 750 {lab=G2P}
N 1950 650 1950 690 {lab=G2P}
N 2300 850 2310 850 {lab=VSS}
N 2310 850 2310 800 {lab=VSS}
N 2600 850 2610 850 {lab=VSS}
N 2610 850 2610 800 {lab=VSS}
N 3000 850 2990 850 {lab=VSS}
N 2990 850 2990 800 {lab=VSS}
N 3300 850 3290 850 {lab=VSS}
N 3290 850 3290 800 {lab=VSS}
N 2150 750 2300 750 {lab=G2P}
N 2300 750 2600 750 {lab=G2P}
N 2300 750 2300 820 {lab=G2P}
N 2600 750 2600 820 {lab=G2P}
N 1550 470 3000 470 {lab=G2N}
N 3000 470 3300 470 {lab=G2N}
N 3000 470 3000 820 {lab=G2N}
N 3300 470 3300 820 {lab=G2N}
N 2300 880 2300 980 {lab=SKP}
N 2300 980 2300 1020 {lab=SKP}
N 2300 1020 2300 1030 {lab=SKP}
N 3300 880 3300 960 {lab=SKN}
N 3300 960 3300 990 {lab=SKN}
N 2600 880 2600 900 {lab=SKN}
N 2600 900 3300 960 {lab=SKN}
N 3000 880 3000 900 {lab=SKP}
N 3000 900 2300 980 {lab=SKP}
N 2300 1030 2300 1050 {lab=SKP}
N 3300 990 3300 1020 {lab=SKN}
N 3300 1020 3300 1050 {lab=SKN}
N 2300 1080 2310 1080 {lab=VSS}
N 2310 1080 2310 1450 {lab=VSS}
N 2300 1110 2300 1450 {lab=VSS}
N 3300 1080 3290 1080 {lab=VSS}
N 3290 1080 3290 1450 {lab=VSS}
N 3300 1110 3300 1450 {lab=VSS}
N 1980 770 1980 800 {lab=VDD}
N 1980 860 1980 890 {lab=SR1}
N 1980 950 1980 980 {lab=SR2}
N 1980 1040 1980 1070 {lab=SR3}
N 1980 1130 1980 1220 {lab=SBIAS}
N 1940 1250 1920 1250 {lab=SBIAS}
N 1920 1250 1920 1180 {lab=SBIAS}
N 1920 1180 1980 1180 {lab=SBIAS}
N 1980 1250 1990 1250 {lab=VSS}
N 1980 1280 1980 1450 {lab=VSS}
N -200 1450 2300 1450 {lab=VSS}
N 2300 1450 2310 1450 {lab=VSS}
N 2310 1450 3290 1450 {lab=VSS}
N 3290 1450 3300 1450 {lab=VSS}
N 3300 1450 3400 1450 {lab=VSS}
N 3300 470 3600 470 {lab=G2N}
N 3600 530 3560 530 {lab=G2P}
N -200 700 -160 700 {lab=PHA}
N -200 740 -160 740 {lab=PHB}
N -200 780 -160 780 {lab=PHA_N}
N -200 820 -160 820 {lab=PHB_N}
N -200 860 -160 860 {lab=PBIAS}
N -200 920 -160 920 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 200 0 0 {name=MA1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10 150 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {PMOS switch, node
at 0.4 to 0.7 V} 95 172 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 200 0 0 {name=l2 sig_type=std_logic lab=PHA_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 200 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 310 150 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {matched to MA1} 395 172 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 200 0 0 {name=l4 sig_type=std_logic lab=PHB_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 1 {name=MB2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 690 150 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {matched to MA1} 605 172 0 1 0.2 0.2 {}
C {lab_pin.sym} 740 200 0 1 {name=l6 sig_type=std_logic lab=PHB_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 1 {name=MA2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 990 150 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {matched to MA1} 905 172 0 1 0.2 0.2 {}
C {lab_pin.sym} 1040 200 0 1 {name=l8 sig_type=std_logic lab=PHA_N}
C {lab_wire.sym} 1180 340 0 0 {name=l9 sig_type=std_logic lab=HN}
C {lab_wire.sym} 1180 560 0 0 {name=l10 sig_type=std_logic lab=HP}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RLN w=0.5e-6 l=8000e-6 body=VSS spiceprefix=X b=0 m=1 value=4.11M}
T {level shift,
matched to RLP} 1285 372 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 400 0 0 {name=CLN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {shift bypass,
2 pF} 1655 372 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 620 0 0 {name=RLP w=0.5e-6 l=8000e-6 body=VSS spiceprefix=X b=0 m=1 value=4.11M}
T {level shift, 4.2
MOhm, 0.25 V at
60 nA} 1685 592 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 620 0 0 {name=CLP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {shift
bypass, 2 pF} 2055 592 0 0 0.2 0.2 {}
C {lab_pin.sym} 2150 690 0 1 {name=l11 sig_type=std_logic lab=G2P}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 850 0 0 {name=MC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sink chopper,
swaps the sink
mismatch} 2395 822 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 850 0 0 {name=l13 sig_type=std_logic lab=PHA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 850 0 0 {name=MC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2610 800 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {matched to MC1} 2695 822 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 850 0 0 {name=l15 sig_type=std_logic lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 850 0 1 {name=MC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2990 800 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matched to MC1} 2905 822 0 1 0.2 0.2 {}
C {lab_pin.sym} 3040 850 0 1 {name=l17 sig_type=std_logic lab=PHB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 850 0 1 {name=MC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3290 800 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {matched to MC1} 3205 822 0 1 0.2 0.2 {}
C {lab_pin.sym} 3340 850 0 1 {name=l19 sig_type=std_logic lab=PHA}
C {lab_wire.sym} 2300 1020 0 0 {name=l20 sig_type=std_logic lab=SKP}
C {lab_wire.sym} 3300 1020 0 1 {name=l21 sig_type=std_logic lab=SKN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1080 0 0 {name=MDP l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shift sink, mirrors MDR, weak
inversion for a low saturation
voltage at ff and 85 C} 2395 1052 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 1080 0 0 {name=l22 sig_type=std_logic lab=SBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 1080 0 1 {name=MDN l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MDP} 3205 1052 0 1 0.2 0.2 {}
C {lab_pin.sym} 3340 1080 0 1 {name=l29 sig_type=std_logic lab=SBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 830 0 0 {name=MR1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 830 0 0 {name=l43 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1980 830 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 770 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {reference source, 4 stacked
units as the level-shift source
in fc_stage} 1765 802 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 920 0 0 {name=MR2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 920 0 0 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1980 920 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1010 0 0 {name=MR3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l48 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1980 1010 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1100 0 0 {name=MR4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1100 0 0 {name=l50 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1980 1100 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1980 875 0 0 {name=l52 sig_type=std_logic lab=SR1}
C {lab_wire.sym} 1980 965 0 0 {name=l53 sig_type=std_logic lab=SR2}
C {lab_wire.sym} 1980 1055 0 0 {name=l54 sig_type=std_logic lab=SR3}
C {lab_wire.sym} 1980 1160 0 0 {name=l55 sig_type=std_logic lab=SBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1250 0 0 {name=MDR l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1990 1250 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {sink reference diode,
same size as MDP and MDN} 1765 1222 0 1 0.2 0.2 {}
C {lab_pin.sym} 3560 530 0 0 {name=l36 sig_type=std_logic lab=G2P}
C {lab_pin.sym} -160 700 0 1 {name=l37 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -160 740 0 1 {name=l38 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -160 780 0 1 {name=l39 sig_type=std_logic lab=PHA_N}
C {lab_pin.sym} -160 820 0 1 {name=l40 sig_type=std_logic lab=PHB_N}
C {lab_pin.sym} -160 860 0 1 {name=l41 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -160 920 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 100 0 1 {name=p1 lab=FP}
C {iopin.sym} -200 60 0 1 {name=p2 lab=FN}
C {iopin.sym} 3600 530 0 0 {name=p3 lab=G2P}
C {iopin.sym} 3600 470 0 0 {name=p4 lab=G2N}
C {ipin.sym} -200 700 0 0 {name=p5 lab=PHA}
C {ipin.sym} -200 740 0 0 {name=p6 lab=PHB}
C {ipin.sym} -200 780 0 0 {name=p7 lab=PHA_N}
C {ipin.sym} -200 820 0 0 {name=p8 lab=PHB_N}
C {ipin.sym} -200 860 0 0 {name=p9 lab=PBIAS}
C {iopin.sym} -200 920 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 1450 0 1 {name=p11 lab=VSS}
