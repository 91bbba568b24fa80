* Written by python3 -m howspark.sizing schematics from howspark/sizing; do not edit.
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uwb_pulser: trigger, spike circuit, cross-coupled pair on the spiral tank, output coupling} -300 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=trig}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=long}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vtune}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=outp}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=TMN1 model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1}
C {lab_pin.sym} 20 -30 3 1 {name=l_TMN1_D lab=t_n1}
C {lab_pin.sym} -20 0 0 0 {name=l_TMN1_G lab=trig}
C {lab_pin.sym} 20 30 1 1 {name=l_TMN1_S lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_TMN1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=TMN2 model=sg13_lv_nmos spiceprefix=X w=6u l=0.13u ng=2 m=1}
C {lab_pin.sym} 220 -30 3 1 {name=l_TMN2_D lab=t_s}
C {lab_pin.sym} 180 0 0 0 {name=l_TMN2_G lab=trig}
C {lab_pin.sym} 220 30 1 1 {name=l_TMN2_S lab=t_n1}
C {lab_pin.sym} 220 0 2 0 {name=l_TMN2_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=TMP1 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1}
C {lab_pin.sym} 420 30 1 1 {name=l_TMP1_D lab=t_p1}
C {lab_pin.sym} 380 0 0 0 {name=l_TMP1_G lab=trig}
C {lab_pin.sym} 420 -30 3 1 {name=l_TMP1_S lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l_TMP1_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=TMP2 model=sg13_lv_pmos spiceprefix=X w=12u l=0.13u ng=4 m=1}
C {lab_pin.sym} 620 30 1 1 {name=l_TMP2_D lab=t_s}
C {lab_pin.sym} 580 0 0 0 {name=l_TMP2_G lab=trig}
C {lab_pin.sym} 620 -30 3 1 {name=l_TMP2_S lab=t_p1}
C {lab_pin.sym} 620 0 2 0 {name=l_TMP2_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=TMN3 model=sg13_lv_nmos spiceprefix=X w=0.9u l=0.13u ng=1 m=1}
C {lab_pin.sym} 820 -30 3 1 {name=l_TMN3_D lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l_TMN3_G lab=t_s}
C {lab_pin.sym} 820 30 1 1 {name=l_TMN3_S lab=t_n1}
C {lab_pin.sym} 820 0 2 0 {name=l_TMN3_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=TMP3 model=sg13_lv_pmos spiceprefix=X w=1.8u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1020 30 1 1 {name=l_TMP3_D lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l_TMP3_G lab=t_s}
C {lab_pin.sym} 1020 -30 3 1 {name=l_TMP3_S lab=t_p1}
C {lab_pin.sym} 1020 0 2 0 {name=l_TMP3_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=TMN4 model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 20 170 3 1 {name=l_TMN4_D lab=t_a1}
C {lab_pin.sym} -20 200 0 0 {name=l_TMN4_G lab=t_s}
C {lab_pin.sym} 20 230 1 1 {name=l_TMN4_S lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l_TMN4_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=TMP4 model=sg13_lv_pmos spiceprefix=X w=20u l=0.13u ng=4 m=1}
C {lab_pin.sym} 220 230 1 1 {name=l_TMP4_D lab=t_a1}
C {lab_pin.sym} 180 200 0 0 {name=l_TMP4_G lab=t_s}
C {lab_pin.sym} 220 170 3 1 {name=l_TMP4_S lab=vdd}
C {lab_pin.sym} 220 200 2 0 {name=l_TMP4_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=TMN5 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=8 m=1}
C {lab_pin.sym} 420 170 3 1 {name=l_TMN5_D lab=t_a2}
C {lab_pin.sym} 380 200 0 0 {name=l_TMN5_G lab=t_a1}
C {lab_pin.sym} 420 230 1 1 {name=l_TMN5_S lab=vss}
C {lab_pin.sym} 420 200 2 0 {name=l_TMN5_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=TMP5 model=sg13_lv_pmos spiceprefix=X w=80u l=0.13u ng=16 m=1}
C {lab_pin.sym} 620 230 1 1 {name=l_TMP5_D lab=t_a2}
C {lab_pin.sym} 580 200 0 0 {name=l_TMP5_G lab=t_a1}
C {lab_pin.sym} 620 170 3 1 {name=l_TMP5_S lab=vdd}
C {lab_pin.sym} 620 200 2 0 {name=l_TMP5_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=TMN6 model=sg13_lv_nmos spiceprefix=X w=120u l=0.13u ng=24 m=1}
C {lab_pin.sym} 820 170 3 1 {name=l_TMN6_D lab=step}
C {lab_pin.sym} 780 200 0 0 {name=l_TMN6_G lab=t_a2}
C {lab_pin.sym} 820 230 1 1 {name=l_TMN6_S lab=vss}
C {lab_pin.sym} 820 200 2 0 {name=l_TMN6_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=TMP6 model=sg13_lv_pmos spiceprefix=X w=240u l=0.13u ng=48 m=1}
C {lab_pin.sym} 1020 230 1 1 {name=l_TMP6_D lab=step}
C {lab_pin.sym} 980 200 0 0 {name=l_TMP6_G lab=t_a2}
C {lab_pin.sym} 1020 170 3 1 {name=l_TMP6_S lab=vdd}
C {lab_pin.sym} 1020 200 2 0 {name=l_TMP6_B lab=vdd}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=SRC model=rppd spiceprefix=X w=2e-6 l=1.4e-6 body=vss b=0 m=1}
C {lab_pin.sym} 0 370 3 1 {name=l_SRC_P lab=step}
C {lab_pin.sym} 0 430 1 1 {name=l_SRC_M lab=s_x}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=SRB model=rppd spiceprefix=X w=1e-6 l=30e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 370 3 1 {name=l_SRB_P lab=step}
C {lab_pin.sym} 200 430 1 1 {name=l_SRB_M lab=s_b3}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=SQ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 3 1 {name=l_SQ3_C lab=s_x}
C {lab_pin.sym} 380 400 0 0 {name=l_SQ3_B lab=s_b3}
C {lab_pin.sym} 420 430 1 1 {name=l_SQ3_E lab=vss}
C {lab_pin.sym} 420 400 2 0 {name=l_SQ3_S lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=SMCS model=sg13_lv_nmos spiceprefix=X w=2u l=1.25u ng=2 m=1}
C {lab_pin.sym} 620 370 3 1 {name=l_SMCS_D lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l_SMCS_G lab=s_b3}
C {lab_pin.sym} 620 430 1 1 {name=l_SMCS_S lab=vss}
C {lab_pin.sym} 620 400 2 0 {name=l_SMCS_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=SM7 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
C {lab_pin.sym} 820 370 3 1 {name=l_SM7_D lab=s_b3}
C {lab_pin.sym} 780 400 0 0 {name=l_SM7_G lab=long}
C {lab_pin.sym} 820 430 1 1 {name=l_SM7_S lab=s_cb}
C {lab_pin.sym} 820 400 2 0 {name=l_SM7_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=SMCB model=sg13_lv_nmos spiceprefix=X w=34u l=1u ng=17 m=1}
C {lab_pin.sym} 1020 370 3 1 {name=l_SMCB_D lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l_SMCB_G lab=s_cb}
C {lab_pin.sym} 1020 430 1 1 {name=l_SMCB_S lab=vss}
C {lab_pin.sym} 1020 400 2 0 {name=l_SMCB_B lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=SQD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 3 1 {name=l_SQD_C lab=s_x}
C {lab_pin.sym} -20 600 0 0 {name=l_SQD_B lab=s_x}
C {lab_pin.sym} 20 630 1 1 {name=l_SQD_E lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l_SQD_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=SQ4a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 570 3 1 {name=l_SQ4a_C lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l_SQ4a_B lab=s_x}
C {lab_pin.sym} 220 630 1 1 {name=l_SQ4a_E lab=s_e4a}
C {lab_pin.sym} 220 600 2 0 {name=l_SQ4a_S lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=SREa model=rppd spiceprefix=X w=20e-6 l=0.65e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 570 3 1 {name=l_SREa_P lab=s_e4a}
C {lab_pin.sym} 400 630 1 1 {name=l_SREa_M lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=SQ4b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 570 3 1 {name=l_SQ4b_C lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l_SQ4b_B lab=s_x}
C {lab_pin.sym} 620 630 1 1 {name=l_SQ4b_E lab=s_e4b}
C {lab_pin.sym} 620 600 2 0 {name=l_SQ4b_S lab=vss}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=SREb model=rppd spiceprefix=X w=20e-6 l=0.65e-6 body=vss b=0 m=1}
C {lab_pin.sym} 800 570 3 1 {name=l_SREb_P lab=s_e4b}
C {lab_pin.sym} 800 630 1 1 {name=l_SREb_M lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 570 3 1 {name=l_Q5_C lab=ta}
C {lab_pin.sym} 980 600 0 0 {name=l_Q5_B lab=tb}
C {lab_pin.sym} 1020 630 1 1 {name=l_Q5_E lab=tail}
C {lab_pin.sym} 1020 600 2 0 {name=l_Q5_S lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 770 3 1 {name=l_Q6_C lab=tb}
C {lab_pin.sym} -20 800 0 0 {name=l_Q6_B lab=ta}
C {lab_pin.sym} 20 830 1 1 {name=l_Q6_E lab=tail}
C {lab_pin.sym} 20 800 2 0 {name=l_Q6_S lab=vss}
C {sg13g2_pr/inductor3.sym} 200 800 0 0 {name=L1 model=inductor3 spiceprefix=X w=8e-6 s=3e-6 d=161e-6 nr_r=2 format="@spiceprefix@name @pinlist @model w=@w s=@s d=@d nr_r=@nr_r"}
C {lab_pin.sym} 200 770 3 1 {name=l_L1_LA lab=ta}
C {lab_pin.sym} 160 800 0 0 {name=l_L1_LC lab=vdd}
C {lab_pin.sym} 200 830 1 1 {name=l_L1_LB lab=tb}
C {lab_pin.sym} 230 830 1 1 {name=l_L1_B lab=vss}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R2 model=rppd spiceprefix=X w=2e-6 l=1e-6 body=vss b=0 m=1}
C {lab_pin.sym} 400 770 3 1 {name=l_R2_P lab=ta}
C {lab_pin.sym} 400 830 1 1 {name=l_R2_M lab=tb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MVA model=sg13_lv_pmos spiceprefix=X w=2u l=0.2u ng=1 m=58 rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 620 830 1 1 {name=l_MVA_D lab=ta}
C {lab_pin.sym} 580 800 0 0 {name=l_MVA_G lab=vtf}
C {lab_pin.sym} 620 770 3 1 {name=l_MVA_S lab=ta}
C {lab_pin.sym} 620 800 2 0 {name=l_MVA_B lab=ta}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MVB model=sg13_lv_pmos spiceprefix=X w=2u l=0.2u ng=1 m=58 rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 820 830 1 1 {name=l_MVB_D lab=tb}
C {lab_pin.sym} 780 800 0 0 {name=l_MVB_G lab=vtf}
C {lab_pin.sym} 820 770 3 1 {name=l_MVB_S lab=tb}
C {lab_pin.sym} 820 800 2 0 {name=l_MVB_B lab=tb}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CA model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1000 770 3 1 {name=l_CA_c0 lab=ta}
C {lab_pin.sym} 1000 830 1 1 {name=l_CA_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CB model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 0 970 3 1 {name=l_CB_c0 lab=tb}
C {lab_pin.sym} 0 1030 1 1 {name=l_CB_c1 lab=outn}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RF model=rppd spiceprefix=X w=1e-6 l=40e-6 body=vss b=0 m=1}
C {lab_pin.sym} 200 970 3 1 {name=l_RF_P lab=vtune}
C {lab_pin.sym} 200 1030 1 1 {name=l_RF_M lab=vtf}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MF model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=20 m=1}
C {lab_pin.sym} 420 970 3 1 {name=l_MF_D lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l_MF_G lab=vtf}
C {lab_pin.sym} 420 1030 1 1 {name=l_MF_S lab=vss}
C {lab_pin.sym} 420 1000 2 0 {name=l_MF_B lab=vss}
