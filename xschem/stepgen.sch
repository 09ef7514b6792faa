v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {====================================================
stepgen.sch  test-step resistors and VREF T-switches
====================================================} -320 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=SP}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=SN}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 -170 0 0 {name=p4 lab=STEP_ON}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=VSS}
T {Rt on SP, switched to VREF in STEP and READ_ON} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP1 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1001 lab=SP}
C {lab_pin.sym} 0 30 0 0 {name=l1002 lab=TRP1}
T {Rt unit 1 of 20, 30k at W 2u} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RTP2 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1011 lab=TRP1}
C {lab_pin.sym} 100 30 0 0 {name=l1012 lab=TRP2}
T {unit 2} 100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RTP3 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1021 lab=TRP2}
C {lab_pin.sym} 200 30 0 0 {name=l1022 lab=TRP3}
T {unit 3} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RTP4 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1031 lab=TRP3}
C {lab_pin.sym} 300 30 0 0 {name=l1032 lab=TRP4}
T {unit 4} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RTP5 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1041 lab=TRP4}
C {lab_pin.sym} 400 30 0 0 {name=l1042 lab=TRP5}
T {unit 5} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RTP6 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l1051 lab=TRP5}
C {lab_pin.sym} 500 30 0 0 {name=l1052 lab=TRP6}
T {unit 6} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RTP7 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l1061 lab=TRP6}
C {lab_pin.sym} 600 30 0 0 {name=l1062 lab=TRP7}
T {unit 7} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RTP8 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l1071 lab=TRP7}
C {lab_pin.sym} 700 30 0 0 {name=l1072 lab=TRP8}
T {unit 8} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RTP9 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l1081 lab=TRP8}
C {lab_pin.sym} 800 30 0 0 {name=l1082 lab=TRP9}
T {unit 9} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RTP10 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l1091 lab=TRP9}
C {lab_pin.sym} 900 30 0 0 {name=l1092 lab=TRP10}
T {unit 10} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RTP11 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l1101 lab=TRP10}
C {lab_pin.sym} 1000 30 0 0 {name=l1102 lab=TRP11}
T {unit 11} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RTP12 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l1111 lab=TRP11}
C {lab_pin.sym} 1100 30 0 0 {name=l1112 lab=TRP12}
T {unit 12} 1100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RTP13 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l1121 lab=TRP12}
C {lab_pin.sym} 1200 30 0 0 {name=l1122 lab=TRP13}
T {unit 13} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RTP14 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l1131 lab=TRP13}
C {lab_pin.sym} 1300 30 0 0 {name=l1132 lab=TRP14}
T {unit 14} 1300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RTP15 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l1141 lab=TRP14}
C {lab_pin.sym} 1400 30 0 0 {name=l1142 lab=TRP15}
T {unit 15} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RTP16 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l1151 lab=TRP15}
C {lab_pin.sym} 1500 30 0 0 {name=l1152 lab=TRP16}
T {unit 16} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RTP17 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l1161 lab=TRP16}
C {lab_pin.sym} 1600 30 0 0 {name=l1162 lab=TRP17}
T {unit 17} 1600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RTP18 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l1171 lab=TRP17}
C {lab_pin.sym} 1700 30 0 0 {name=l1172 lab=TRP18}
T {unit 18} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RTP19 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l1181 lab=TRP18}
C {lab_pin.sym} 1800 30 0 0 {name=l1182 lab=TRP19}
T {unit 19} 1800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=RTP20 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l1191 lab=TRP19}
C {lab_pin.sym} 1900 30 0 0 {name=l1192 lab=FARP}
T {unit 20} 1900 60 0 0 0.2 0.2 {}
T {Rt on SN, the same, far end held at VSS} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RTN1 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l2001 lab=SN}
C {lab_pin.sym} 0 430 0 0 {name=l2002 lab=TRN1}
T {Rt unit 1 of 20, 30k at W 2u} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RTN2 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l2011 lab=TRN1}
C {lab_pin.sym} 100 430 0 0 {name=l2012 lab=TRN2}
T {unit 2} 100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RTN3 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l2021 lab=TRN2}
C {lab_pin.sym} 200 430 0 0 {name=l2022 lab=TRN3}
T {unit 3} 200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RTN4 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l2031 lab=TRN3}
C {lab_pin.sym} 300 430 0 0 {name=l2032 lab=TRN4}
T {unit 4} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RTN5 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l2041 lab=TRN4}
C {lab_pin.sym} 400 430 0 0 {name=l2042 lab=TRN5}
T {unit 5} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RTN6 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l2051 lab=TRN5}
C {lab_pin.sym} 500 430 0 0 {name=l2052 lab=TRN6}
T {unit 6} 500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RTN7 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l2061 lab=TRN6}
C {lab_pin.sym} 600 430 0 0 {name=l2062 lab=TRN7}
T {unit 7} 600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RTN8 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l2071 lab=TRN7}
C {lab_pin.sym} 700 430 0 0 {name=l2072 lab=TRN8}
T {unit 8} 700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RTN9 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l2081 lab=TRN8}
C {lab_pin.sym} 800 430 0 0 {name=l2082 lab=TRN9}
T {unit 9} 800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RTN10 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l2091 lab=TRN9}
C {lab_pin.sym} 900 430 0 0 {name=l2092 lab=TRN10}
T {unit 10} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RTN11 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l2101 lab=TRN10}
C {lab_pin.sym} 1000 430 0 0 {name=l2102 lab=TRN11}
T {unit 11} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RTN12 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l2111 lab=TRN11}
C {lab_pin.sym} 1100 430 0 0 {name=l2112 lab=TRN12}
T {unit 12} 1100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RTN13 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l2121 lab=TRN12}
C {lab_pin.sym} 1200 430 0 0 {name=l2122 lab=TRN13}
T {unit 13} 1200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RTN14 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l2131 lab=TRN13}
C {lab_pin.sym} 1300 430 0 0 {name=l2132 lab=TRN14}
T {unit 14} 1300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RTN15 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l2141 lab=TRN14}
C {lab_pin.sym} 1400 430 0 0 {name=l2142 lab=TRN15}
T {unit 15} 1400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RTN16 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l2151 lab=TRN15}
C {lab_pin.sym} 1500 430 0 0 {name=l2152 lab=TRN16}
T {unit 16} 1500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RTN17 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l2161 lab=TRN16}
C {lab_pin.sym} 1600 430 0 0 {name=l2162 lab=TRN17}
T {unit 17} 1600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=RTN18 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l2171 lab=TRN17}
C {lab_pin.sym} 1700 430 0 0 {name=l2172 lab=TRN18}
T {unit 18} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RTN19 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l2181 lab=TRN18}
C {lab_pin.sym} 1800 430 0 0 {name=l2182 lab=TRN19}
T {unit 19} 1800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 400 0 0 {name=RTN20 w=2e-6 l=231.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 370 0 0 {name=l2191 lab=TRN19}
C {lab_pin.sym} 1900 430 0 0 {name=l2192 lab=FARN}
T {unit 20} 1900 460 0 0 0.2 0.2 {}
T {SP far end: ground switch and T-switch to VREF} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MGP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l3001 lab=FARP}
C {lab_pin.sym} -20 800 0 0 {name=l3002 lab=STEP_B}
C {lab_pin.sym} 20 830 0 1 {name=l3003 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l3004 lab=VSS}
T {ground switch, 1.8k at slow_cold, in series with 600k} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MIP l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l3011 lab=FARP}
C {lab_pin.sym} 380 800 0 0 {name=l3012 lab=STEP_ON}
C {lab_pin.sym} 420 830 0 1 {name=l3013 lab=MIDP}
C {lab_pin.sym} 420 800 0 1 {name=l3014 lab=VSS}
T {T inner, short L for low leakage, 16u for 0.45k at slow_cold} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MOP l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l3021 lab=VREF}
C {lab_pin.sym} 780 800 0 0 {name=l3022 lab=STEP_ON}
C {lab_pin.sym} 820 830 0 1 {name=l3023 lab=MIDP}
C {lab_pin.sym} 820 800 0 1 {name=l3024 lab=VSS}
T {T outer, as the inner} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l3031 lab=MIDP}
C {lab_pin.sym} 1180 800 0 0 {name=l3032 lab=STEP_B}
C {lab_pin.sym} 1220 830 0 1 {name=l3033 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l3034 lab=VSS}
T {T clamp, sinks the outer leakage} 1240 840 0 0 0.2 0.2 {}
T {SN far end: the same devices, tied off} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MGN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l3101 lab=FARN}
C {lab_pin.sym} -20 1100 0 0 {name=l3102 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l3103 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l3104 lab=VSS}
T {ground switch, always on, matches MGP} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MIN l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l3111 lab=FARN}
C {lab_pin.sym} 380 1100 0 0 {name=l3112 lab=VSS}
C {lab_pin.sym} 420 1130 0 1 {name=l3113 lab=MIDN}
C {lab_pin.sym} 420 1100 0 1 {name=l3114 lab=VSS}
T {T inner, never closed, matches MIP} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MON l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l3121 lab=VREF}
C {lab_pin.sym} 780 1100 0 0 {name=l3122 lab=VSS}
C {lab_pin.sym} 820 1130 0 1 {name=l3123 lab=MIDN}
C {lab_pin.sym} 820 1100 0 1 {name=l3124 lab=VSS}
T {T outer, equal VREF leakage} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l3131 lab=MIDN}
C {lab_pin.sym} 1180 1100 0 0 {name=l3132 lab=VDD}
C {lab_pin.sym} 1220 1130 0 1 {name=l3133 lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l3134 lab=VSS}
T {T clamp, always on, matches MCP} 1240 1140 0 0 0.2 0.2 {}
T {STEP_ON complement} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l3201 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l3202 lab=STEP_ON}
C {lab_pin.sym} 20 1430 0 1 {name=l3203 lab=STEP_B}
C {lab_pin.sym} 20 1400 0 1 {name=l3204 lab=VDD}
T {inverter pull-up, drives two small gates} 40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l3211 lab=STEP_B}
C {lab_pin.sym} -20 1500 0 0 {name=l3212 lab=STEP_ON}
C {lab_pin.sym} 20 1530 0 1 {name=l3213 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l3214 lab=VSS}
T {inverter pull-down} 40 1530 0 0 0.2 0.2 {}
T {wire loads} 400 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=CWVREF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l4001 lab=VREF}
C {lab_pin.sym} 400 1430 0 0 {name=l4002 lab=VSS}
T {VREF route from the pin} 420 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CWSTEP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l4011 lab=STEP_ON}
C {lab_pin.sym} 600 1430 0 0 {name=l4012 lab=VSS}
T {STEP_ON route from the controller} 620 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=CWFARP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l4021 lab=FARP}
C {lab_pin.sym} 800 1430 0 0 {name=l4022 lab=VSS}
T {far end to the switches} 820 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=CWFARN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l4031 lab=FARN}
C {lab_pin.sym} 1000 1430 0 0 {name=l4032 lab=VSS}
T {far end to the switches} 1020 1440 0 0 0.2 0.2 {}
