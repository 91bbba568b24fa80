* Written by python3 -m howspark.sizing schematics from howspark/sizing; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_dac: 5-bit rppd string DAC with a switch tree, the pulser's vtune} -300 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=code0}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=code1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=code2}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=code3}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=code4}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=out}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 -30 3 1 {name=l_R0_P lab=t1}
C {lab_pin.sym} 0 30 1 1 {name=l_R0_M lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 -30 3 1 {name=l_R1_P lab=t2}
C {lab_pin.sym} 200 30 1 1 {name=l_R1_M lab=t1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 -30 3 1 {name=l_R2_P lab=t3}
C {lab_pin.sym} 400 30 1 1 {name=l_R2_M lab=t2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 -30 3 1 {name=l_R3_P lab=t4}
C {lab_pin.sym} 600 30 1 1 {name=l_R3_M lab=t3}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R4 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 -30 3 1 {name=l_R4_P lab=t5}
C {lab_pin.sym} 800 30 1 1 {name=l_R4_M lab=t4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R5 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 1000 -30 3 1 {name=l_R5_P lab=t6}
C {lab_pin.sym} 1000 30 1 1 {name=l_R5_M lab=t5}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R6 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 170 3 1 {name=l_R6_P lab=t7}
C {lab_pin.sym} 0 230 1 1 {name=l_R6_M lab=t6}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R7 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 170 3 1 {name=l_R7_P lab=t8}
C {lab_pin.sym} 200 230 1 1 {name=l_R7_M lab=t7}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R8 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 170 3 1 {name=l_R8_P lab=t9}
C {lab_pin.sym} 400 230 1 1 {name=l_R8_M lab=t8}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R9 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 170 3 1 {name=l_R9_P lab=t10}
C {lab_pin.sym} 600 230 1 1 {name=l_R9_M lab=t9}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R10 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 170 3 1 {name=l_R10_P lab=t11}
C {lab_pin.sym} 800 230 1 1 {name=l_R10_M lab=t10}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R11 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 1000 170 3 1 {name=l_R11_P lab=t12}
C {lab_pin.sym} 1000 230 1 1 {name=l_R11_M lab=t11}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R12 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 370 3 1 {name=l_R12_P lab=t13}
C {lab_pin.sym} 0 430 1 1 {name=l_R12_M lab=t12}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R13 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 370 3 1 {name=l_R13_P lab=t14}
C {lab_pin.sym} 200 430 1 1 {name=l_R13_M lab=t13}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R14 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 370 3 1 {name=l_R14_P lab=t15}
C {lab_pin.sym} 400 430 1 1 {name=l_R14_M lab=t14}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R15 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 370 3 1 {name=l_R15_P lab=t16}
C {lab_pin.sym} 600 430 1 1 {name=l_R15_M lab=t15}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R16 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 370 3 1 {name=l_R16_P lab=t17}
C {lab_pin.sym} 800 430 1 1 {name=l_R16_M lab=t16}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R17 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 1000 370 3 1 {name=l_R17_P lab=t18}
C {lab_pin.sym} 1000 430 1 1 {name=l_R17_M lab=t17}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R18 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 570 3 1 {name=l_R18_P lab=t19}
C {lab_pin.sym} 0 630 1 1 {name=l_R18_M lab=t18}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R19 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 570 3 1 {name=l_R19_P lab=t20}
C {lab_pin.sym} 200 630 1 1 {name=l_R19_M lab=t19}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R20 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 570 3 1 {name=l_R20_P lab=t21}
C {lab_pin.sym} 400 630 1 1 {name=l_R20_M lab=t20}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R21 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 570 3 1 {name=l_R21_P lab=t22}
C {lab_pin.sym} 600 630 1 1 {name=l_R21_M lab=t21}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R22 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 570 3 1 {name=l_R22_P lab=t23}
C {lab_pin.sym} 800 630 1 1 {name=l_R22_M lab=t22}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R23 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 1000 570 3 1 {name=l_R23_P lab=t24}
C {lab_pin.sym} 1000 630 1 1 {name=l_R23_M lab=t23}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R24 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 770 3 1 {name=l_R24_P lab=t25}
C {lab_pin.sym} 0 830 1 1 {name=l_R24_M lab=t24}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R25 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 770 3 1 {name=l_R25_P lab=t26}
C {lab_pin.sym} 200 830 1 1 {name=l_R25_M lab=t25}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R26 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 770 3 1 {name=l_R26_P lab=t27}
C {lab_pin.sym} 400 830 1 1 {name=l_R26_M lab=t26}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R27 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 770 3 1 {name=l_R27_P lab=t28}
C {lab_pin.sym} 600 830 1 1 {name=l_R27_M lab=t27}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R28 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 770 3 1 {name=l_R28_P lab=t29}
C {lab_pin.sym} 800 830 1 1 {name=l_R28_M lab=t28}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R29 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 1000 770 3 1 {name=l_R29_P lab=t30}
C {lab_pin.sym} 1000 830 1 1 {name=l_R29_M lab=t29}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R30 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 970 3 1 {name=l_R30_P lab=t31}
C {lab_pin.sym} 0 1030 1 1 {name=l_R30_M lab=t30}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=R31 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 970 3 1 {name=l_R31_P lab=vdd}
C {lab_pin.sym} 200 1030 1 1 {name=l_R31_M lab=t31}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RD1 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 970 3 1 {name=l_RD1_P lab=vss}
C {lab_pin.sym} 400 1030 1 1 {name=l_RD1_M lab=vss}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RD2 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 970 3 1 {name=l_RD2_P lab=vss}
C {lab_pin.sym} 600 1030 1 1 {name=l_RD2_M lab=vss}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RD3 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 970 3 1 {name=l_RD3_P lab=vss}
C {lab_pin.sym} 800 1030 1 1 {name=l_RD3_M lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RD4 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 1000 970 3 1 {name=l_RD4_P lab=vss}
C {lab_pin.sym} 1000 1030 1 1 {name=l_RD4_M lab=vss}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RD5 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 1170 3 1 {name=l_RD5_P lab=vss}
C {lab_pin.sym} 0 1230 1 1 {name=l_RD5_M lab=vss}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RD6 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 1170 3 1 {name=l_RD6_P lab=vss}
C {lab_pin.sym} 200 1230 1 1 {name=l_RD6_M lab=vss}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RD7 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 1170 3 1 {name=l_RD7_P lab=vss}
C {lab_pin.sym} 400 1230 1 1 {name=l_RD7_M lab=vss}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RD8 model=rppd spiceprefix=X w=1e-6 l=10e-6 body=vss b=0 m=1}
C {lab_pin.sym} 600 1170 3 1 {name=l_RD8_P lab=vss}
C {lab_pin.sym} 600 1230 1 1 {name=l_RD8_M lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNI0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 1170 3 1 {name=l_MNI0_D lab=cb0}
C {lab_pin.sym} 780 1200 0 0 {name=l_MNI0_G lab=code0}
C {lab_pin.sym} 820 1230 1 1 {name=l_MNI0_S lab=vss}
C {lab_pin.sym} 820 1200 2 0 {name=l_MNI0_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPI0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 1230 1 1 {name=l_MPI0_D lab=cb0}
C {lab_pin.sym} 980 1200 0 0 {name=l_MPI0_G lab=code0}
C {lab_pin.sym} 1020 1170 3 1 {name=l_MPI0_S lab=vdd}
C {lab_pin.sym} 1020 1200 2 0 {name=l_MPI0_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNI1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1370 3 1 {name=l_MNI1_D lab=cb1}
C {lab_pin.sym} -20 1400 0 0 {name=l_MNI1_G lab=code1}
C {lab_pin.sym} 20 1430 1 1 {name=l_MNI1_S lab=vss}
C {lab_pin.sym} 20 1400 2 0 {name=l_MNI1_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPI1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 1430 1 1 {name=l_MPI1_D lab=cb1}
C {lab_pin.sym} 180 1400 0 0 {name=l_MPI1_G lab=code1}
C {lab_pin.sym} 220 1370 3 1 {name=l_MPI1_S lab=vdd}
C {lab_pin.sym} 220 1400 2 0 {name=l_MPI1_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNI2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 1370 3 1 {name=l_MNI2_D lab=cb2}
C {lab_pin.sym} 380 1400 0 0 {name=l_MNI2_G lab=code2}
C {lab_pin.sym} 420 1430 1 1 {name=l_MNI2_S lab=vss}
C {lab_pin.sym} 420 1400 2 0 {name=l_MNI2_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPI2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 1430 1 1 {name=l_MPI2_D lab=cb2}
C {lab_pin.sym} 580 1400 0 0 {name=l_MPI2_G lab=code2}
C {lab_pin.sym} 620 1370 3 1 {name=l_MPI2_S lab=vdd}
C {lab_pin.sym} 620 1400 2 0 {name=l_MPI2_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNI3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 1370 3 1 {name=l_MNI3_D lab=cb3}
C {lab_pin.sym} 780 1400 0 0 {name=l_MNI3_G lab=code3}
C {lab_pin.sym} 820 1430 1 1 {name=l_MNI3_S lab=vss}
C {lab_pin.sym} 820 1400 2 0 {name=l_MNI3_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPI3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 1430 1 1 {name=l_MPI3_D lab=cb3}
C {lab_pin.sym} 980 1400 0 0 {name=l_MPI3_G lab=code3}
C {lab_pin.sym} 1020 1370 3 1 {name=l_MPI3_S lab=vdd}
C {lab_pin.sym} 1020 1400 2 0 {name=l_MPI3_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNI4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1570 3 1 {name=l_MNI4_D lab=cb4}
C {lab_pin.sym} -20 1600 0 0 {name=l_MNI4_G lab=code4}
C {lab_pin.sym} 20 1630 1 1 {name=l_MNI4_S lab=vss}
C {lab_pin.sym} 20 1600 2 0 {name=l_MNI4_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MPI4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 1630 1 1 {name=l_MPI4_D lab=cb4}
C {lab_pin.sym} 180 1600 0 0 {name=l_MPI4_G lab=code4}
C {lab_pin.sym} 220 1570 3 1 {name=l_MPI4_S lab=vdd}
C {lab_pin.sym} 220 1600 2 0 {name=l_MPI4_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MN1_0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 1570 3 1 {name=l_MN1_0_D lab=n1_0}
C {lab_pin.sym} 380 1600 0 0 {name=l_MN1_0_G lab=cb0}
C {lab_pin.sym} 420 1630 1 1 {name=l_MN1_0_S lab=vss}
C {lab_pin.sym} 420 1600 2 0 {name=l_MN1_0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MN1_1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 1570 3 1 {name=l_MN1_1_D lab=n1_0}
C {lab_pin.sym} 580 1600 0 0 {name=l_MN1_1_G lab=code0}
C {lab_pin.sym} 620 1630 1 1 {name=l_MN1_1_S lab=t1}
C {lab_pin.sym} 620 1600 2 0 {name=l_MN1_1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MN1_2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 1570 3 1 {name=l_MN1_2_D lab=n1_1}
C {lab_pin.sym} 780 1600 0 0 {name=l_MN1_2_G lab=cb0}
C {lab_pin.sym} 820 1630 1 1 {name=l_MN1_2_S lab=t2}
C {lab_pin.sym} 820 1600 2 0 {name=l_MN1_2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MN1_3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 1570 3 1 {name=l_MN1_3_D lab=n1_1}
C {lab_pin.sym} 980 1600 0 0 {name=l_MN1_3_G lab=code0}
C {lab_pin.sym} 1020 1630 1 1 {name=l_MN1_3_S lab=t3}
C {lab_pin.sym} 1020 1600 2 0 {name=l_MN1_3_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN1_4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1770 3 1 {name=l_MN1_4_D lab=n1_2}
C {lab_pin.sym} -20 1800 0 0 {name=l_MN1_4_G lab=cb0}
C {lab_pin.sym} 20 1830 1 1 {name=l_MN1_4_S lab=t4}
C {lab_pin.sym} 20 1800 2 0 {name=l_MN1_4_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN1_5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 1770 3 1 {name=l_MN1_5_D lab=n1_2}
C {lab_pin.sym} 180 1800 0 0 {name=l_MN1_5_G lab=code0}
C {lab_pin.sym} 220 1830 1 1 {name=l_MN1_5_S lab=t5}
C {lab_pin.sym} 220 1800 2 0 {name=l_MN1_5_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN1_6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 1770 3 1 {name=l_MN1_6_D lab=n1_3}
C {lab_pin.sym} 380 1800 0 0 {name=l_MN1_6_G lab=cb0}
C {lab_pin.sym} 420 1830 1 1 {name=l_MN1_6_S lab=t6}
C {lab_pin.sym} 420 1800 2 0 {name=l_MN1_6_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MN1_7 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 1770 3 1 {name=l_MN1_7_D lab=n1_3}
C {lab_pin.sym} 580 1800 0 0 {name=l_MN1_7_G lab=code0}
C {lab_pin.sym} 620 1830 1 1 {name=l_MN1_7_S lab=t7}
C {lab_pin.sym} 620 1800 2 0 {name=l_MN1_7_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MN1_8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 1770 3 1 {name=l_MN1_8_D lab=n1_4}
C {lab_pin.sym} 780 1800 0 0 {name=l_MN1_8_G lab=cb0}
C {lab_pin.sym} 820 1830 1 1 {name=l_MN1_8_S lab=t8}
C {lab_pin.sym} 820 1800 2 0 {name=l_MN1_8_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MN1_9 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 1770 3 1 {name=l_MN1_9_D lab=n1_4}
C {lab_pin.sym} 980 1800 0 0 {name=l_MN1_9_G lab=code0}
C {lab_pin.sym} 1020 1830 1 1 {name=l_MN1_9_S lab=t9}
C {lab_pin.sym} 1020 1800 2 0 {name=l_MN1_9_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN1_10 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 1970 3 1 {name=l_MN1_10_D lab=n1_5}
C {lab_pin.sym} -20 2000 0 0 {name=l_MN1_10_G lab=cb0}
C {lab_pin.sym} 20 2030 1 1 {name=l_MN1_10_S lab=t10}
C {lab_pin.sym} 20 2000 2 0 {name=l_MN1_10_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MN1_11 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 1970 3 1 {name=l_MN1_11_D lab=n1_5}
C {lab_pin.sym} 180 2000 0 0 {name=l_MN1_11_G lab=code0}
C {lab_pin.sym} 220 2030 1 1 {name=l_MN1_11_S lab=t11}
C {lab_pin.sym} 220 2000 2 0 {name=l_MN1_11_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MN1_12 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 1970 3 1 {name=l_MN1_12_D lab=n1_6}
C {lab_pin.sym} 380 2000 0 0 {name=l_MN1_12_G lab=cb0}
C {lab_pin.sym} 420 2030 1 1 {name=l_MN1_12_S lab=t12}
C {lab_pin.sym} 420 2000 2 0 {name=l_MN1_12_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MN1_13 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 1970 3 1 {name=l_MN1_13_D lab=n1_6}
C {lab_pin.sym} 580 2000 0 0 {name=l_MN1_13_G lab=code0}
C {lab_pin.sym} 620 2030 1 1 {name=l_MN1_13_S lab=t13}
C {lab_pin.sym} 620 2000 2 0 {name=l_MN1_13_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MN1_14 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 1970 3 1 {name=l_MN1_14_D lab=n1_7}
C {lab_pin.sym} 780 2000 0 0 {name=l_MN1_14_G lab=cb0}
C {lab_pin.sym} 820 2030 1 1 {name=l_MN1_14_S lab=t14}
C {lab_pin.sym} 820 2000 2 0 {name=l_MN1_14_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MP1_14 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 2030 1 1 {name=l_MP1_14_D lab=n1_7}
C {lab_pin.sym} 980 2000 0 0 {name=l_MP1_14_G lab=code0}
C {lab_pin.sym} 1020 1970 3 1 {name=l_MP1_14_S lab=t14}
C {lab_pin.sym} 1020 2000 2 0 {name=l_MP1_14_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN1_15 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2170 3 1 {name=l_MN1_15_D lab=n1_7}
C {lab_pin.sym} -20 2200 0 0 {name=l_MN1_15_G lab=code0}
C {lab_pin.sym} 20 2230 1 1 {name=l_MN1_15_S lab=t15}
C {lab_pin.sym} 20 2200 2 0 {name=l_MN1_15_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MP1_15 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2230 1 1 {name=l_MP1_15_D lab=n1_7}
C {lab_pin.sym} 180 2200 0 0 {name=l_MP1_15_G lab=cb0}
C {lab_pin.sym} 220 2170 3 1 {name=l_MP1_15_S lab=t15}
C {lab_pin.sym} 220 2200 2 0 {name=l_MP1_15_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MN1_16 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2170 3 1 {name=l_MN1_16_D lab=n1_8}
C {lab_pin.sym} 380 2200 0 0 {name=l_MN1_16_G lab=cb0}
C {lab_pin.sym} 420 2230 1 1 {name=l_MN1_16_S lab=t16}
C {lab_pin.sym} 420 2200 2 0 {name=l_MN1_16_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MP1_16 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 2230 1 1 {name=l_MP1_16_D lab=n1_8}
C {lab_pin.sym} 580 2200 0 0 {name=l_MP1_16_G lab=code0}
C {lab_pin.sym} 620 2170 3 1 {name=l_MP1_16_S lab=t16}
C {lab_pin.sym} 620 2200 2 0 {name=l_MP1_16_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MN1_17 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 2170 3 1 {name=l_MN1_17_D lab=n1_8}
C {lab_pin.sym} 780 2200 0 0 {name=l_MN1_17_G lab=code0}
C {lab_pin.sym} 820 2230 1 1 {name=l_MN1_17_S lab=t17}
C {lab_pin.sym} 820 2200 2 0 {name=l_MN1_17_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MP1_17 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 2230 1 1 {name=l_MP1_17_D lab=n1_8}
C {lab_pin.sym} 980 2200 0 0 {name=l_MP1_17_G lab=cb0}
C {lab_pin.sym} 1020 2170 3 1 {name=l_MP1_17_S lab=t17}
C {lab_pin.sym} 1020 2200 2 0 {name=l_MP1_17_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN1_18 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2370 3 1 {name=l_MN1_18_D lab=n1_9}
C {lab_pin.sym} -20 2400 0 0 {name=l_MN1_18_G lab=cb0}
C {lab_pin.sym} 20 2430 1 1 {name=l_MN1_18_S lab=t18}
C {lab_pin.sym} 20 2400 2 0 {name=l_MN1_18_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MP1_18 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2430 1 1 {name=l_MP1_18_D lab=n1_9}
C {lab_pin.sym} 180 2400 0 0 {name=l_MP1_18_G lab=code0}
C {lab_pin.sym} 220 2370 3 1 {name=l_MP1_18_S lab=t18}
C {lab_pin.sym} 220 2400 2 0 {name=l_MP1_18_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MN1_19 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2370 3 1 {name=l_MN1_19_D lab=n1_9}
C {lab_pin.sym} 380 2400 0 0 {name=l_MN1_19_G lab=code0}
C {lab_pin.sym} 420 2430 1 1 {name=l_MN1_19_S lab=t19}
C {lab_pin.sym} 420 2400 2 0 {name=l_MN1_19_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MP1_19 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 2430 1 1 {name=l_MP1_19_D lab=n1_9}
C {lab_pin.sym} 580 2400 0 0 {name=l_MP1_19_G lab=cb0}
C {lab_pin.sym} 620 2370 3 1 {name=l_MP1_19_S lab=t19}
C {lab_pin.sym} 620 2400 2 0 {name=l_MP1_19_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MN1_20 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 2370 3 1 {name=l_MN1_20_D lab=n1_10}
C {lab_pin.sym} 780 2400 0 0 {name=l_MN1_20_G lab=cb0}
C {lab_pin.sym} 820 2430 1 1 {name=l_MN1_20_S lab=t20}
C {lab_pin.sym} 820 2400 2 0 {name=l_MN1_20_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MP1_20 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 2430 1 1 {name=l_MP1_20_D lab=n1_10}
C {lab_pin.sym} 980 2400 0 0 {name=l_MP1_20_G lab=code0}
C {lab_pin.sym} 1020 2370 3 1 {name=l_MP1_20_S lab=t20}
C {lab_pin.sym} 1020 2400 2 0 {name=l_MP1_20_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MP1_21 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2630 1 1 {name=l_MP1_21_D lab=n1_10}
C {lab_pin.sym} -20 2600 0 0 {name=l_MP1_21_G lab=cb0}
C {lab_pin.sym} 20 2570 3 1 {name=l_MP1_21_S lab=t21}
C {lab_pin.sym} 20 2600 2 0 {name=l_MP1_21_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MP1_22 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2630 1 1 {name=l_MP1_22_D lab=n1_11}
C {lab_pin.sym} 180 2600 0 0 {name=l_MP1_22_G lab=code0}
C {lab_pin.sym} 220 2570 3 1 {name=l_MP1_22_S lab=t22}
C {lab_pin.sym} 220 2600 2 0 {name=l_MP1_22_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MP1_23 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2630 1 1 {name=l_MP1_23_D lab=n1_11}
C {lab_pin.sym} 380 2600 0 0 {name=l_MP1_23_G lab=cb0}
C {lab_pin.sym} 420 2570 3 1 {name=l_MP1_23_S lab=t23}
C {lab_pin.sym} 420 2600 2 0 {name=l_MP1_23_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MP1_24 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 2630 1 1 {name=l_MP1_24_D lab=n1_12}
C {lab_pin.sym} 580 2600 0 0 {name=l_MP1_24_G lab=code0}
C {lab_pin.sym} 620 2570 3 1 {name=l_MP1_24_S lab=t24}
C {lab_pin.sym} 620 2600 2 0 {name=l_MP1_24_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MP1_25 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 2630 1 1 {name=l_MP1_25_D lab=n1_12}
C {lab_pin.sym} 780 2600 0 0 {name=l_MP1_25_G lab=cb0}
C {lab_pin.sym} 820 2570 3 1 {name=l_MP1_25_S lab=t25}
C {lab_pin.sym} 820 2600 2 0 {name=l_MP1_25_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=MP1_26 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 2630 1 1 {name=l_MP1_26_D lab=n1_13}
C {lab_pin.sym} 980 2600 0 0 {name=l_MP1_26_G lab=code0}
C {lab_pin.sym} 1020 2570 3 1 {name=l_MP1_26_S lab=t26}
C {lab_pin.sym} 1020 2600 2 0 {name=l_MP1_26_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MP1_27 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2830 1 1 {name=l_MP1_27_D lab=n1_13}
C {lab_pin.sym} -20 2800 0 0 {name=l_MP1_27_G lab=cb0}
C {lab_pin.sym} 20 2770 3 1 {name=l_MP1_27_S lab=t27}
C {lab_pin.sym} 20 2800 2 0 {name=l_MP1_27_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MP1_28 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2830 1 1 {name=l_MP1_28_D lab=n1_14}
C {lab_pin.sym} 180 2800 0 0 {name=l_MP1_28_G lab=code0}
C {lab_pin.sym} 220 2770 3 1 {name=l_MP1_28_S lab=t28}
C {lab_pin.sym} 220 2800 2 0 {name=l_MP1_28_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MP1_29 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2830 1 1 {name=l_MP1_29_D lab=n1_14}
C {lab_pin.sym} 380 2800 0 0 {name=l_MP1_29_G lab=cb0}
C {lab_pin.sym} 420 2770 3 1 {name=l_MP1_29_S lab=t29}
C {lab_pin.sym} 420 2800 2 0 {name=l_MP1_29_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MP1_30 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 2830 1 1 {name=l_MP1_30_D lab=n1_15}
C {lab_pin.sym} 580 2800 0 0 {name=l_MP1_30_G lab=code0}
C {lab_pin.sym} 620 2770 3 1 {name=l_MP1_30_S lab=t30}
C {lab_pin.sym} 620 2800 2 0 {name=l_MP1_30_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=MP1_31 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 2830 1 1 {name=l_MP1_31_D lab=n1_15}
C {lab_pin.sym} 780 2800 0 0 {name=l_MP1_31_G lab=cb0}
C {lab_pin.sym} 820 2770 3 1 {name=l_MP1_31_S lab=t31}
C {lab_pin.sym} 820 2800 2 0 {name=l_MP1_31_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2800 0 0 {name=MN2_0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 2770 3 1 {name=l_MN2_0_D lab=n2_0}
C {lab_pin.sym} 980 2800 0 0 {name=l_MN2_0_G lab=cb1}
C {lab_pin.sym} 1020 2830 1 1 {name=l_MN2_0_S lab=n1_0}
C {lab_pin.sym} 1020 2800 2 0 {name=l_MN2_0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN2_1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 2970 3 1 {name=l_MN2_1_D lab=n2_0}
C {lab_pin.sym} -20 3000 0 0 {name=l_MN2_1_G lab=code1}
C {lab_pin.sym} 20 3030 1 1 {name=l_MN2_1_S lab=n1_1}
C {lab_pin.sym} 20 3000 2 0 {name=l_MN2_1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MN2_2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 2970 3 1 {name=l_MN2_2_D lab=n2_1}
C {lab_pin.sym} 180 3000 0 0 {name=l_MN2_2_G lab=cb1}
C {lab_pin.sym} 220 3030 1 1 {name=l_MN2_2_S lab=n1_2}
C {lab_pin.sym} 220 3000 2 0 {name=l_MN2_2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MN2_3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 2970 3 1 {name=l_MN2_3_D lab=n2_1}
C {lab_pin.sym} 380 3000 0 0 {name=l_MN2_3_G lab=code1}
C {lab_pin.sym} 420 3030 1 1 {name=l_MN2_3_S lab=n1_3}
C {lab_pin.sym} 420 3000 2 0 {name=l_MN2_3_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MN2_4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 2970 3 1 {name=l_MN2_4_D lab=n2_2}
C {lab_pin.sym} 580 3000 0 0 {name=l_MN2_4_G lab=cb1}
C {lab_pin.sym} 620 3030 1 1 {name=l_MN2_4_S lab=n1_4}
C {lab_pin.sym} 620 3000 2 0 {name=l_MN2_4_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MN2_5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 2970 3 1 {name=l_MN2_5_D lab=n2_2}
C {lab_pin.sym} 780 3000 0 0 {name=l_MN2_5_G lab=code1}
C {lab_pin.sym} 820 3030 1 1 {name=l_MN2_5_S lab=n1_5}
C {lab_pin.sym} 820 3000 2 0 {name=l_MN2_5_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=MN2_6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 2970 3 1 {name=l_MN2_6_D lab=n2_3}
C {lab_pin.sym} 980 3000 0 0 {name=l_MN2_6_G lab=cb1}
C {lab_pin.sym} 1020 3030 1 1 {name=l_MN2_6_S lab=n1_6}
C {lab_pin.sym} 1020 3000 2 0 {name=l_MN2_6_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MN2_7 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 3170 3 1 {name=l_MN2_7_D lab=n2_3}
C {lab_pin.sym} -20 3200 0 0 {name=l_MN2_7_G lab=code1}
C {lab_pin.sym} 20 3230 1 1 {name=l_MN2_7_S lab=n1_7}
C {lab_pin.sym} 20 3200 2 0 {name=l_MN2_7_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3200 0 0 {name=MP2_7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 3230 1 1 {name=l_MP2_7_D lab=n2_3}
C {lab_pin.sym} 180 3200 0 0 {name=l_MP2_7_G lab=cb1}
C {lab_pin.sym} 220 3170 3 1 {name=l_MP2_7_S lab=n1_7}
C {lab_pin.sym} 220 3200 2 0 {name=l_MP2_7_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MN2_8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 3170 3 1 {name=l_MN2_8_D lab=n2_4}
C {lab_pin.sym} 380 3200 0 0 {name=l_MN2_8_G lab=cb1}
C {lab_pin.sym} 420 3230 1 1 {name=l_MN2_8_S lab=n1_8}
C {lab_pin.sym} 420 3200 2 0 {name=l_MN2_8_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MP2_8 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 3230 1 1 {name=l_MP2_8_D lab=n2_4}
C {lab_pin.sym} 580 3200 0 0 {name=l_MP2_8_G lab=code1}
C {lab_pin.sym} 620 3170 3 1 {name=l_MP2_8_S lab=n1_8}
C {lab_pin.sym} 620 3200 2 0 {name=l_MP2_8_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MN2_9 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 3170 3 1 {name=l_MN2_9_D lab=n2_4}
C {lab_pin.sym} 780 3200 0 0 {name=l_MN2_9_G lab=code1}
C {lab_pin.sym} 820 3230 1 1 {name=l_MN2_9_S lab=n1_9}
C {lab_pin.sym} 820 3200 2 0 {name=l_MN2_9_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=MP2_9 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 3230 1 1 {name=l_MP2_9_D lab=n2_4}
C {lab_pin.sym} 980 3200 0 0 {name=l_MP2_9_G lab=cb1}
C {lab_pin.sym} 1020 3170 3 1 {name=l_MP2_9_S lab=n1_9}
C {lab_pin.sym} 1020 3200 2 0 {name=l_MP2_9_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MN2_10 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 3370 3 1 {name=l_MN2_10_D lab=n2_5}
C {lab_pin.sym} -20 3400 0 0 {name=l_MN2_10_G lab=cb1}
C {lab_pin.sym} 20 3430 1 1 {name=l_MN2_10_S lab=n1_10}
C {lab_pin.sym} 20 3400 2 0 {name=l_MN2_10_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3400 0 0 {name=MP2_10 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 3430 1 1 {name=l_MP2_10_D lab=n2_5}
C {lab_pin.sym} 180 3400 0 0 {name=l_MP2_10_G lab=code1}
C {lab_pin.sym} 220 3370 3 1 {name=l_MP2_10_S lab=n1_10}
C {lab_pin.sym} 220 3400 2 0 {name=l_MP2_10_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MP2_11 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 3430 1 1 {name=l_MP2_11_D lab=n2_5}
C {lab_pin.sym} 380 3400 0 0 {name=l_MP2_11_G lab=cb1}
C {lab_pin.sym} 420 3370 3 1 {name=l_MP2_11_S lab=n1_11}
C {lab_pin.sym} 420 3400 2 0 {name=l_MP2_11_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3400 0 0 {name=MP2_12 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 3430 1 1 {name=l_MP2_12_D lab=n2_6}
C {lab_pin.sym} 580 3400 0 0 {name=l_MP2_12_G lab=code1}
C {lab_pin.sym} 620 3370 3 1 {name=l_MP2_12_S lab=n1_12}
C {lab_pin.sym} 620 3400 2 0 {name=l_MP2_12_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3400 0 0 {name=MP2_13 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 3430 1 1 {name=l_MP2_13_D lab=n2_6}
C {lab_pin.sym} 780 3400 0 0 {name=l_MP2_13_G lab=cb1}
C {lab_pin.sym} 820 3370 3 1 {name=l_MP2_13_S lab=n1_13}
C {lab_pin.sym} 820 3400 2 0 {name=l_MP2_13_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3400 0 0 {name=MP2_14 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 3430 1 1 {name=l_MP2_14_D lab=n2_7}
C {lab_pin.sym} 980 3400 0 0 {name=l_MP2_14_G lab=code1}
C {lab_pin.sym} 1020 3370 3 1 {name=l_MP2_14_S lab=n1_14}
C {lab_pin.sym} 1020 3400 2 0 {name=l_MP2_14_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MP2_15 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 3630 1 1 {name=l_MP2_15_D lab=n2_7}
C {lab_pin.sym} -20 3600 0 0 {name=l_MP2_15_G lab=cb1}
C {lab_pin.sym} 20 3570 3 1 {name=l_MP2_15_S lab=n1_15}
C {lab_pin.sym} 20 3600 2 0 {name=l_MP2_15_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3600 0 0 {name=MN3_0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 3570 3 1 {name=l_MN3_0_D lab=n3_0}
C {lab_pin.sym} 180 3600 0 0 {name=l_MN3_0_G lab=cb2}
C {lab_pin.sym} 220 3630 1 1 {name=l_MN3_0_S lab=n2_0}
C {lab_pin.sym} 220 3600 2 0 {name=l_MN3_0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MN3_1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 3570 3 1 {name=l_MN3_1_D lab=n3_0}
C {lab_pin.sym} 380 3600 0 0 {name=l_MN3_1_G lab=code2}
C {lab_pin.sym} 420 3630 1 1 {name=l_MN3_1_S lab=n2_1}
C {lab_pin.sym} 420 3600 2 0 {name=l_MN3_1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MN3_2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 3570 3 1 {name=l_MN3_2_D lab=n3_1}
C {lab_pin.sym} 580 3600 0 0 {name=l_MN3_2_G lab=cb2}
C {lab_pin.sym} 620 3630 1 1 {name=l_MN3_2_S lab=n2_2}
C {lab_pin.sym} 620 3600 2 0 {name=l_MN3_2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MN3_3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 3570 3 1 {name=l_MN3_3_D lab=n3_1}
C {lab_pin.sym} 780 3600 0 0 {name=l_MN3_3_G lab=code2}
C {lab_pin.sym} 820 3630 1 1 {name=l_MN3_3_S lab=n2_3}
C {lab_pin.sym} 820 3600 2 0 {name=l_MN3_3_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3600 0 0 {name=MP3_3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 3630 1 1 {name=l_MP3_3_D lab=n3_1}
C {lab_pin.sym} 980 3600 0 0 {name=l_MP3_3_G lab=cb2}
C {lab_pin.sym} 1020 3570 3 1 {name=l_MP3_3_S lab=n2_3}
C {lab_pin.sym} 1020 3600 2 0 {name=l_MP3_3_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MN3_4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 3770 3 1 {name=l_MN3_4_D lab=n3_2}
C {lab_pin.sym} -20 3800 0 0 {name=l_MN3_4_G lab=cb2}
C {lab_pin.sym} 20 3830 1 1 {name=l_MN3_4_S lab=n2_4}
C {lab_pin.sym} 20 3800 2 0 {name=l_MN3_4_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3800 0 0 {name=MP3_4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 3830 1 1 {name=l_MP3_4_D lab=n3_2}
C {lab_pin.sym} 180 3800 0 0 {name=l_MP3_4_G lab=code2}
C {lab_pin.sym} 220 3770 3 1 {name=l_MP3_4_S lab=n2_4}
C {lab_pin.sym} 220 3800 2 0 {name=l_MP3_4_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3800 0 0 {name=MN3_5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 3770 3 1 {name=l_MN3_5_D lab=n3_2}
C {lab_pin.sym} 380 3800 0 0 {name=l_MN3_5_G lab=code2}
C {lab_pin.sym} 420 3830 1 1 {name=l_MN3_5_S lab=n2_5}
C {lab_pin.sym} 420 3800 2 0 {name=l_MN3_5_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3800 0 0 {name=MP3_5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 3830 1 1 {name=l_MP3_5_D lab=n3_2}
C {lab_pin.sym} 580 3800 0 0 {name=l_MP3_5_G lab=cb2}
C {lab_pin.sym} 620 3770 3 1 {name=l_MP3_5_S lab=n2_5}
C {lab_pin.sym} 620 3800 2 0 {name=l_MP3_5_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3800 0 0 {name=MP3_6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 3830 1 1 {name=l_MP3_6_D lab=n3_3}
C {lab_pin.sym} 780 3800 0 0 {name=l_MP3_6_G lab=code2}
C {lab_pin.sym} 820 3770 3 1 {name=l_MP3_6_S lab=n2_6}
C {lab_pin.sym} 820 3800 2 0 {name=l_MP3_6_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3800 0 0 {name=MP3_7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 3830 1 1 {name=l_MP3_7_D lab=n3_3}
C {lab_pin.sym} 980 3800 0 0 {name=l_MP3_7_G lab=cb2}
C {lab_pin.sym} 1020 3770 3 1 {name=l_MP3_7_S lab=n2_7}
C {lab_pin.sym} 1020 3800 2 0 {name=l_MP3_7_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MN4_0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 3970 3 1 {name=l_MN4_0_D lab=n4_0}
C {lab_pin.sym} -20 4000 0 0 {name=l_MN4_0_G lab=cb3}
C {lab_pin.sym} 20 4030 1 1 {name=l_MN4_0_S lab=n3_0}
C {lab_pin.sym} 20 4000 2 0 {name=l_MN4_0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4000 0 0 {name=MN4_1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 3970 3 1 {name=l_MN4_1_D lab=n4_0}
C {lab_pin.sym} 180 4000 0 0 {name=l_MN4_1_G lab=code3}
C {lab_pin.sym} 220 4030 1 1 {name=l_MN4_1_S lab=n3_1}
C {lab_pin.sym} 220 4000 2 0 {name=l_MN4_1_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4000 0 0 {name=MP4_1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 4030 1 1 {name=l_MP4_1_D lab=n4_0}
C {lab_pin.sym} 380 4000 0 0 {name=l_MP4_1_G lab=cb3}
C {lab_pin.sym} 420 3970 3 1 {name=l_MP4_1_S lab=n3_1}
C {lab_pin.sym} 420 4000 2 0 {name=l_MP4_1_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4000 0 0 {name=MN4_2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 3970 3 1 {name=l_MN4_2_D lab=n4_1}
C {lab_pin.sym} 580 4000 0 0 {name=l_MN4_2_G lab=cb3}
C {lab_pin.sym} 620 4030 1 1 {name=l_MN4_2_S lab=n3_2}
C {lab_pin.sym} 620 4000 2 0 {name=l_MN4_2_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4000 0 0 {name=MP4_2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 4030 1 1 {name=l_MP4_2_D lab=n4_1}
C {lab_pin.sym} 780 4000 0 0 {name=l_MP4_2_G lab=code3}
C {lab_pin.sym} 820 3970 3 1 {name=l_MP4_2_S lab=n3_2}
C {lab_pin.sym} 820 4000 2 0 {name=l_MP4_2_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4000 0 0 {name=MP4_3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 4030 1 1 {name=l_MP4_3_D lab=n4_1}
C {lab_pin.sym} 980 4000 0 0 {name=l_MP4_3_G lab=cb3}
C {lab_pin.sym} 1020 3970 3 1 {name=l_MP4_3_S lab=n3_3}
C {lab_pin.sym} 1020 4000 2 0 {name=l_MP4_3_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MN5_0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 20 4170 3 1 {name=l_MN5_0_D lab=out}
C {lab_pin.sym} -20 4200 0 0 {name=l_MN5_0_G lab=cb4}
C {lab_pin.sym} 20 4230 1 1 {name=l_MN5_0_S lab=n4_0}
C {lab_pin.sym} 20 4200 2 0 {name=l_MN5_0_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4200 0 0 {name=MP5_0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 220 4230 1 1 {name=l_MP5_0_D lab=out}
C {lab_pin.sym} 180 4200 0 0 {name=l_MP5_0_G lab=code4}
C {lab_pin.sym} 220 4170 3 1 {name=l_MP5_0_S lab=n4_0}
C {lab_pin.sym} 220 4200 2 0 {name=l_MP5_0_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=MN5_1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 420 4170 3 1 {name=l_MN5_1_D lab=out}
C {lab_pin.sym} 380 4200 0 0 {name=l_MN5_1_G lab=code4}
C {lab_pin.sym} 420 4230 1 1 {name=l_MN5_1_S lab=n4_1}
C {lab_pin.sym} 420 4200 2 0 {name=l_MN5_1_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4200 0 0 {name=MP5_1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 620 4230 1 1 {name=l_MP5_1_D lab=out}
C {lab_pin.sym} 580 4200 0 0 {name=l_MP5_1_G lab=cb4}
C {lab_pin.sym} 620 4170 3 1 {name=l_MP5_1_S lab=n4_1}
C {lab_pin.sym} 620 4200 2 0 {name=l_MP5_1_B lab=vdd}
