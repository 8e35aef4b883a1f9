.subckt mirror_n_1x1_w0p5_l2_f4 IN OUT1 VSS
XM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XM2 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
XM3 VSS IN OUT1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
.ends
.subckt bank_p_1_w0p42_l20_f2 G S D1 VDD
XM0 S VDD S VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XM1 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends
.subckt pair_n_w2_l4_f4 INP INN DP DN TAIL VSS
XM0 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends
.subckt bank_p_1x1_w2_l1_f4 G S D1 D2 VDD
XM0 S VDD S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XM1 D1 G S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XM2 S G D2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends
.subckt bank_n_1_w2_l4_f4 G S D1 VSS
XM0 S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends
.subckt fdccii_nozap Y1 Y2 XA IBIAS VDD VSS
X1 IBIAS tail VSS mirror_n_1x1_w0p5_l2_f4
X2 IBIAS VDD bias_off VDD bank_p_1_w0p42_l20_f2
X3 Y1 XA gn m tail VSS pair_n_w2_l4_f4
X4 m VDD load_1 load_2 VDD bank_p_1x1_w2_l1_f4
X5 Y2 tail tail VSS bank_n_1_w2_l4_f4
.ends
.subckt biquad IN VCM IBIAS VDD VSS
Xconveyor a b IN IBIAS VDD VSS fdccii_nozap
Rlead a VCM 10k
.ends
