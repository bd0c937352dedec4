* Bocrin decoder: row selection, every address with a write and a read phase
* bocrin_decoder comes from signoff's own cell list, so a planted fault reaches it
.param vdd=1.8
.param slot=10n
.option method=gear

* supplies
VSUP vdd_src 0 {vdd}
RVDD vdd_src VDD 2
RVSS VSS 0 2

* address counts up one slot at a time, AL0 the LSB
VA0 a0_src 0 pulse(0 {vdd} {slot} 150p 150p {slot-150p} {2*slot})
VA1 a1_src 0 pulse(0 {vdd} {2*slot} 150p 150p {2*slot-150p} {4*slot})
VA2 a2_src 0 pulse(0 {vdd} {4*slot} 150p 150p {4*slot-150p} {8*slot})
VA3 a3_src 0 pulse(0 {vdd} {8*slot} 150p 150p {8*slot-150p} {16*slot})
RA0 a0_src AL0 1k
RA1 a1_src AL1 1k
RA2 a2_src AL2 1k
RA3 a3_src AL3 1k

* a write phase from 2 ns and a read phase from 6 ns in every slot, each
* through two inverters sized like the control's phase drivers to give the
* decoder its real input edge
VWPH wph_src 0 pulse(0 {vdd} 2n 150p 150p 2n {slot})
VRPH rph_src 0 pulse(0 {vdd} 6n 150p 150p 2n {slot})
RWPH wph_src wph_in 1k
RRPH rph_src rph_in 1k
XWB1N wph_mid wph_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWB1P wph_mid wph_in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWB2N WPH wph_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
XWB2P WPH wph_mid VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRB1N rph_mid rph_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1P rph_mid rph_in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRB2N RPH rph_mid VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
XRB2P RPH rph_mid VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

XDEC AL0 AL1 AL2 AL3 WPH RPH
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ VDD VSS bocrin_decoder

* word line loads, 16 access or read gates plus wire
CWL0 WL0 0 30f
CWL1 WL1 0 30f
CWL2 WL2 0 30f
CWL3 WL3 0 30f
CWL4 WL4 0 30f
CWL5 WL5 0 30f
CWL6 WL6 0 30f
CWL7 WL7 0 30f
CWL8 WL8 0 30f
CWL9 WL9 0 30f
CWL10 WL10 0 30f
CWL11 WL11 0 30f
CWL12 WL12 0 30f
CWL13 WL13 0 30f
CWL14 WL14 0 30f
CWL15 WL15 0 30f
CWRL0 WRL0 0 27f
CWRL1 WRL1 0 27f
CWRL2 WRL2 0 27f
CWRL3 WRL3 0 27f
CWRL4 WRL4 0 27f
CWRL5 WRL5 0 27f
CWRL6 WRL6 0 27f
CWRL7 WRL7 0 27f
CWRL8 WRL8 0 27f
CWRL9 WRL9 0 27f
CWRL10 WRL10 0 27f
CWRL11 WRL11 0 27f
CWRL12 WRL12 0 27f
CWRL13 WRL13 0 27f
CWRL14 WRL14 0 27f
CWRL15 WRL15 0 27f

.control
save WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
tran 10p 160n 0 50p
wrdata wl.txt v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
wrdata wrl.txt v(WRL0) v(WRL1) v(WRL2) v(WRL3) v(WRL4) v(WRL5) v(WRL6) v(WRL7) v(WRL8) v(WRL9) v(WRL10) v(WRL11) v(WRL12) v(WRL13) v(WRL14) v(WRL15)
.endc

.end
