* bocrin_column_far, rows 14 and 15 and the periphery of BRL, in the layout of Magic's extraction
.subckt bocrin_column_far WL14 WL15 WRL14 WRL15 RPRE_N SO BL BRL VDD VGND VSS
X0 xcolumn_xcell15_read xcolumn_xcell15_q VGND VSS sky130_fd_pr__nfet_01v8 ad=0.2121 pd=1.345 as=0.1176 ps=1.12 w=0.84 l=0.15
X1 BRL WRL15 xcolumn_xcell15_read VSS sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2121 ps=1.345 w=0.84 l=0.15
X2 xcolumn_xcell15_qb xcolumn_xcell15_q VGND VSS sky130_fd_pr__nfet_01v8 ad=0.13355 pd=1.145 as=0.0896 ps=0.92 w=0.64 l=0.15
X3 xcolumn_xcell15_q xcolumn_xcell15_qb VGND VSS sky130_fd_pr__nfet_01v8 ad=0.13355 pd=1.145 as=0.0896 ps=0.92 w=0.64 l=0.15
X4 VGND xcolumn_xcell14_q xcolumn_xcell14_read VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2121 ps=1.345 w=0.84 l=0.15
X5 xcolumn_xcell14_read WRL14 BRL VSS sky130_fd_pr__nfet_01v8 ad=0.2121 pd=1.345 as=0.1176 ps=1.12 w=0.84 l=0.15
X6 BL WL15 xcolumn_xcell15_q VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.13355 ps=1.145 w=0.42 l=0.15
X7 xcolumn_keep SO BRL VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X8 VDD VSS xcolumn_keep VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=1
X9 VDD BRL SO VDD sky130_fd_pr__pfet_01v8_hvt ad=0.4788 pd=3.93 as=0.4788 ps=3.93 w=1.68 l=0.15
X10 SO BRL xcolumn_xsense_tail VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1575 ps=1.17 w=0.42 l=0.15
X11 xcolumn_xsense_tail VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1575 pd=1.17 as=0.1197 ps=1.41 w=0.42 l=2
X12 BRL RPRE_N VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 BRL VSS 6.8e-15
Cw1 BRL SO 3.8e-16
.ends
