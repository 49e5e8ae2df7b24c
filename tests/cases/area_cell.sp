* area_cell: device areas with a known sum
.subckt area_cell A B VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 A B VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XR1 A B sky130_fd_pr__res_generic_po w=3 l=9.5
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=20
CWIRE A VSS 10f
.ends area_cell
