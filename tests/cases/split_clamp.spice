* laiclamp, extracted by Magic
.subckt laiclamp VDD VSS
X0 VDD t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 VSS t1 VDD VSS sky130_fd_pr__nfet_01v8
+ ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 VDD t2 VSS VDD sky130_fd_pr__pfet_01v8 ad=1.55 pd=10.31 as=1.55 ps=10.31 w=10 l=0.17
X3 t1 rc VDD VDD sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X4 t1 rc xdriver_ns1 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 xdriver_ns1 rc VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 VDD t2 t1 VDD sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X7 xdriver_tz t1 VSS sky130_fd_pr__res_high_po_2p85 l=4
X8 xdriver_tz VSS sky130_fd_pr__cap_mim_m3_1 l=17 w=25
X9 rc VSS sky130_fd_pr__cap_mim_m3_1 l=15.32 w=15.32
X20 xhold_f t2 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.18
X21 xhold_y xhold_f VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.18
Cw0 VSS t1 6.27159e-14
Cw1 rc t1 6.94672e-15
Cw2 VDD VSS 6.9816e-13
.ends laiclamp
