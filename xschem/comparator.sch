v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_INP lab=INP}
C {iopin.sym} -400 -180 0 0 {name=p_INN lab=INN}
C {iopin.sym} -400 -160 0 0 {name=p_LATCH lab=LATCH}
C {iopin.sym} -400 -140 0 0 {name=p_BIT lab=BIT}
C {iopin.sym} -400 -120 0 0 {name=p_BITB lab=BITB}
C {iopin.sym} -400 -100 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL
W="tcleval([cmpsize cmp_tail w])"
L="tcleval([cmpsize cmp_tail l])"
nf=1
mult="tcleval([cmpsize cmp_tail m])"
model="tcleval([cmpsize cmp_tail model])"
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_MTAIL_d sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l_MTAIL_g sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 20 30 0 1 {name=l_MTAIL_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_MTAIL_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINA
W="tcleval([cmpsize cmp_pair w])"
L="tcleval([cmpsize cmp_pair l])"
nf=1
mult="tcleval([cmpsize cmp_pair m])"
model="tcleval([cmpsize cmp_pair model])"
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l_MINA_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 0 0 0 {name=l_MINA_g sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 30 0 1 {name=l_MINA_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l_MINA_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINB
W="tcleval([cmpsize cmp_pair w])"
L="tcleval([cmpsize cmp_pair l])"
nf=1
mult="tcleval([cmpsize cmp_pair m])"
model="tcleval([cmpsize cmp_pair model])"
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l_MINB_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 0 0 0 {name=l_MINB_g sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l_MINB_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l_MINB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MDPAIR
W="tcleval([cmpsize cmp_pair w])"
L="tcleval([cmpsize cmp_pair l])"
nf=1
mult=3
model="tcleval([cmpsize cmp_pair model])"
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l_MDPAIR_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l_MDPAIR_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l_MDPAIR_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l_MDPAIR_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA
W="tcleval([cmpsize cmp_nlatch w])"
L="tcleval([cmpsize cmp_nlatch l])"
nf=1
mult="tcleval([cmpsize cmp_nlatch m])"
model="tcleval([cmpsize cmp_nlatch model])"
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l_MNA_d sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l_MNA_g sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 30 0 1 {name=l_MNA_s sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 0 0 1 {name=l_MNA_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB
W="tcleval([cmpsize cmp_nlatch w])"
L="tcleval([cmpsize cmp_nlatch l])"
nf=1
mult="tcleval([cmpsize cmp_nlatch m])"
model="tcleval([cmpsize cmp_nlatch model])"
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l_MNB_d sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l_MNB_g sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 230 0 1 {name=l_MNB_s sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 200 0 1 {name=l_MNB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MDNA
W="tcleval([cmpsize cmp_nlatch w])"
L="tcleval([cmpsize cmp_nlatch l])"
nf=1
mult=2
model="tcleval([cmpsize cmp_nlatch model])"
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l_MDNA_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 200 0 0 {name=l_MDNA_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l_MDNA_s sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 200 0 1 {name=l_MDNA_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDNB
W="tcleval([cmpsize cmp_nlatch w])"
L="tcleval([cmpsize cmp_nlatch l])"
nf=1
mult=2
model="tcleval([cmpsize cmp_nlatch model])"
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l_MDNB_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 200 0 0 {name=l_MDNB_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l_MDNB_s sig_type=std_logic lab=DP}
C {lab_pin.sym} 420 200 0 1 {name=l_MDNB_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPA
W="tcleval([cmpsize cmp_platch w])"
L="tcleval([cmpsize cmp_platch l])"
nf=1
mult="tcleval([cmpsize cmp_platch m])"
model="tcleval([cmpsize cmp_platch model])"
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l_MPA_d sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 200 0 0 {name=l_MPA_g sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 170 0 1 {name=l_MPA_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l_MPA_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPB
W="tcleval([cmpsize cmp_platch w])"
L="tcleval([cmpsize cmp_platch l])"
nf=1
mult="tcleval([cmpsize cmp_platch m])"
model="tcleval([cmpsize cmp_platch model])"
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l_MPB_d sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 200 0 0 {name=l_MPB_g sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 170 0 1 {name=l_MPB_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l_MPB_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MDP
W="tcleval([cmpsize cmp_platch w])"
L="tcleval([cmpsize cmp_platch l])"
nf=1
mult=4
model="tcleval([cmpsize cmp_platch model])"
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l_MDP_d sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MDP_g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l_MDP_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MDP_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MR1
W="tcleval([cmpsize cmp_reset w])"
L="tcleval([cmpsize cmp_reset l])"
nf=1
mult="tcleval([cmpsize cmp_reset m])"
model="tcleval([cmpsize cmp_reset model])"
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 1 {name=l_MR1_d sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 400 0 0 {name=l_MR1_g sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 220 370 0 1 {name=l_MR1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l_MR1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MR2
W="tcleval([cmpsize cmp_reset w])"
L="tcleval([cmpsize cmp_reset l])"
nf=1
mult="tcleval([cmpsize cmp_reset m])"
model="tcleval([cmpsize cmp_reset model])"
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 1 {name=l_MR2_d sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 400 0 0 {name=l_MR2_g sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 420 370 0 1 {name=l_MR2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l_MR2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MR3
W="tcleval([cmpsize cmp_reset w])"
L="tcleval([cmpsize cmp_reset l])"
nf=1
mult="tcleval([cmpsize cmp_reset m])"
model="tcleval([cmpsize cmp_reset model])"
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 1 {name=l_MR3_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 400 0 0 {name=l_MR3_g sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 620 370 0 1 {name=l_MR3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l_MR3_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MR4
W="tcleval([cmpsize cmp_reset w])"
L="tcleval([cmpsize cmp_reset l])"
nf=1
mult="tcleval([cmpsize cmp_reset m])"
model="tcleval([cmpsize cmp_reset model])"
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 1 {name=l_MR4_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 400 0 0 {name=l_MR4_g sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 820 370 0 1 {name=l_MR4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l_MR4_b sig_type=std_logic lab=VDD}
C {inv1.sym} 0 700 0 0 {name=xinvn1}
C {lab_pin.sym} -100 690 0 0 {name=l_xinvn1_A sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 690 0 1 {name=l_xinvn1_Y sig_type=std_logic lab=ON1}
C {lab_pin.sym} 0 630 0 0 {name=l_xinvn1_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 770 0 0 {name=l_xinvn1_VSS sig_type=std_logic lab=VSS}
C {inv1.sym} 300 700 0 0 {name=xinvn2}
C {lab_pin.sym} 200 690 0 0 {name=l_xinvn2_A sig_type=std_logic lab=ON1}
C {lab_pin.sym} 400 690 0 1 {name=l_xinvn2_Y sig_type=std_logic lab=SB}
C {lab_pin.sym} 300 630 0 0 {name=l_xinvn2_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 770 0 0 {name=l_xinvn2_VSS sig_type=std_logic lab=VSS}
C {inv1.sym} 600 700 0 0 {name=xinvp1}
C {lab_pin.sym} 500 690 0 0 {name=l_xinvp1_A sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 690 0 1 {name=l_xinvp1_Y sig_type=std_logic lab=OP1}
C {lab_pin.sym} 600 630 0 0 {name=l_xinvp1_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 770 0 0 {name=l_xinvp1_VSS sig_type=std_logic lab=VSS}
C {inv1.sym} 900 700 0 0 {name=xinvp2}
C {lab_pin.sym} 800 690 0 0 {name=l_xinvp2_A sig_type=std_logic lab=OP1}
C {lab_pin.sym} 1000 690 0 1 {name=l_xinvp2_Y sig_type=std_logic lab=RB}
C {lab_pin.sym} 900 630 0 0 {name=l_xinvp2_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 770 0 0 {name=l_xinvp2_VSS sig_type=std_logic lab=VSS}
C {nand2.sym} 0 950 0 0 {name=xnandq}
C {lab_pin.sym} -100 930 0 0 {name=l_xnandq_A sig_type=std_logic lab=SB}
C {lab_pin.sym} -100 950 0 0 {name=l_xnandq_B sig_type=std_logic lab=QB}
C {lab_pin.sym} 100 940 0 1 {name=l_xnandq_Y sig_type=std_logic lab=Q}
C {lab_pin.sym} 0 880 0 0 {name=l_xnandq_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1020 0 0 {name=l_xnandq_VSS sig_type=std_logic lab=VSS}
C {nand2.sym} 300 950 0 0 {name=xnandqb}
C {lab_pin.sym} 200 930 0 0 {name=l_xnandqb_A sig_type=std_logic lab=RB}
C {lab_pin.sym} 200 950 0 0 {name=l_xnandqb_B sig_type=std_logic lab=Q}
C {lab_pin.sym} 400 940 0 1 {name=l_xnandqb_Y sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 880 0 0 {name=l_xnandqb_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1020 0 0 {name=l_xnandqb_VSS sig_type=std_logic lab=VSS}
C {inv4.sym} 600 950 0 0 {name=xbit}
C {lab_pin.sym} 500 940 0 0 {name=l_xbit_A sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 940 0 1 {name=l_xbit_Y sig_type=std_logic lab=BIT}
C {lab_pin.sym} 600 880 0 0 {name=l_xbit_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1020 0 0 {name=l_xbit_VSS sig_type=std_logic lab=VSS}
C {inv4.sym} 900 950 0 0 {name=xbitb}
C {lab_pin.sym} 800 940 0 0 {name=l_xbitb_A sig_type=std_logic lab=Q}
C {lab_pin.sym} 1000 940 0 1 {name=l_xbitb_Y sig_type=std_logic lab=BITB}
C {lab_pin.sym} 900 880 0 0 {name=l_xbitb_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1020 0 0 {name=l_xbitb_VSS sig_type=std_logic lab=VSS}
