v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==============================================
fbnet.sch  gain-setting rppd feedback network
==============================================} -320 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=SP}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=SN}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
T {INP side: INP -R1- SN -R2- OUTN} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1N w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l101 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l102 lab=SN}
T {R1, one Ru of 30k, 1851 um2 for the ratio match} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2N1 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l111 lab=SN}
C {lab_pin.sym} 200 30 0 0 {name=l112 lab=TAPN1}
T {R2 unit 1 of 10, as R1} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2N2 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l121 lab=TAPN1}
C {lab_pin.sym} 300 30 0 0 {name=l122 lab=TAPN2}
T {R2 unit 2 of 10} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2N3 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l131 lab=TAPN2}
C {lab_pin.sym} 400 30 0 0 {name=l132 lab=TAPN3}
T {R2 unit 3 of 10} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2N4 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l141 lab=TAPN3}
C {lab_pin.sym} 500 30 0 0 {name=l142 lab=TAPN4}
T {R2 unit 4 of 10} 500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2N5 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l151 lab=TAPN4}
C {lab_pin.sym} 600 30 0 0 {name=l152 lab=TAPN5}
T {R2 unit 5 of 10} 600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2N6 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l161 lab=TAPN5}
C {lab_pin.sym} 700 30 0 0 {name=l162 lab=TAPN6}
T {R2 unit 6 of 10} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2N7 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l171 lab=TAPN6}
C {lab_pin.sym} 800 30 0 0 {name=l172 lab=TAPN7}
T {R2 unit 7 of 10} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2N8 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l181 lab=TAPN7}
C {lab_pin.sym} 900 30 0 0 {name=l182 lab=TAPN8}
T {R2 unit 8 of 10} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2N9 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l191 lab=TAPN8}
C {lab_pin.sym} 1000 30 0 0 {name=l192 lab=TAPN9}
T {R2 unit 9 of 10} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R2N10 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l201 lab=TAPN9}
C {lab_pin.sym} 1100 30 0 0 {name=l202 lab=OUTN}
T {R2 unit 10 of 10} 1100 60 0 0 0.2 0.2 {}
T {INN side: INN -R1- SP -R2- OUTP} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1P w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l301 lab=INN}
C {lab_pin.sym} 0 430 0 0 {name=l302 lab=SP}
T {R1, one Ru of 30k, 1851 um2 for the ratio match} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2P1 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l311 lab=SP}
C {lab_pin.sym} 200 430 0 0 {name=l312 lab=TAPP1}
T {R2 unit 1 of 10, as R1} 200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R2P2 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l321 lab=TAPP1}
C {lab_pin.sym} 300 430 0 0 {name=l322 lab=TAPP2}
T {R2 unit 2 of 10} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R2P3 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l331 lab=TAPP2}
C {lab_pin.sym} 400 430 0 0 {name=l332 lab=TAPP3}
T {R2 unit 3 of 10} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=R2P4 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l341 lab=TAPP3}
C {lab_pin.sym} 500 430 0 0 {name=l342 lab=TAPP4}
T {R2 unit 4 of 10} 500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R2P5 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l351 lab=TAPP4}
C {lab_pin.sym} 600 430 0 0 {name=l352 lab=TAPP5}
T {R2 unit 5 of 10} 600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=R2P6 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l361 lab=TAPP5}
C {lab_pin.sym} 700 430 0 0 {name=l362 lab=TAPP6}
T {R2 unit 6 of 10} 700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R2P7 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l371 lab=TAPP6}
C {lab_pin.sym} 800 430 0 0 {name=l372 lab=TAPP7}
T {R2 unit 7 of 10} 800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R2P8 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l381 lab=TAPP7}
C {lab_pin.sym} 900 430 0 0 {name=l382 lab=TAPP8}
T {R2 unit 8 of 10} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R2P9 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l391 lab=TAPP8}
C {lab_pin.sym} 1000 430 0 0 {name=l392 lab=TAPP9}
T {R2 unit 9 of 10} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=R2P10 w=4e-6 l=462.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l401 lab=TAPP9}
C {lab_pin.sym} 1100 430 0 0 {name=l402 lab=OUTP}
T {R2 unit 10 of 10} 1100 460 0 0 0.2 0.2 {}
T {wire loads} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CWSN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l501 lab=SN}
C {lab_pin.sym} 0 750 0 0 {name=l502 lab=VSS}
T {summing node route to chop_in} 0 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CWSP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l511 lab=SP}
C {lab_pin.sym} 200 750 0 0 {name=l512 lab=VSS}
T {summing node route to chop_in} 200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 720 0 0 {name=CWOUTN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l521 lab=OUTN}
C {lab_pin.sym} 400 750 0 0 {name=l522 lab=VSS}
T {output route across the array} 400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 720 0 0 {name=CWOUTP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 690 0 0 {name=l531 lab=OUTP}
C {lab_pin.sym} 600 750 0 0 {name=l532 lab=VSS}
T {output route across the array} 600 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 720 0 0 {name=CWINP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l541 lab=INP}
C {lab_pin.sym} 800 750 0 0 {name=l542 lab=VSS}
T {input pin route} 800 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=CWINN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l551 lab=INN}
C {lab_pin.sym} 1000 750 0 0 {name=l552 lab=VSS}
T {input pin route} 1000 790 0 0 0.2 0.2 {}
