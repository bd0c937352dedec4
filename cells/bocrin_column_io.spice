* Bocrin column data latch and output register

.subckt bocrin_column_io LAT LAT_N STROBE STROBE_N D SO DATA DATA_N Q VDD VSS

* data latch, transparent while LAT is high
* Minimum devices are enough because the latch has most of the precharge phase to settle
* (tables: FO4 tt). LAT_N comes from the control block with LAT, so that no inverter here
* toggles in every cycle. The inverter pull-ups are pfet_01v8_hvt, because in sleep one of
* them is off with the full supply across it whatever D was, and a 0.84 um pfet_01v8 leaks
* about 145 nA there at ff_hot (block deck sleep_current).
XDINN data_in LAT D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDINP data_in LAT_N D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBN DATA_N data_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBP DATA_N data_in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN DATA DATA_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP DATA DATA_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFBN data_in LAT_N DATA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBP data_in LAT DATA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output register master, transparent while STROBE is low
* The register and the Q driver also pull up through hvt devices, since the data last read
* decides which of them are off in sleep. As pfet_01v8 they leaked 0.61 uA a column at ff_hot
* (block deck sleep_current). They keep their widths: the slave and the Q driver then take
* about 65 ps longer at ss_cold, which the access budget covers, whereas wider pull-ups in 16 Q
* drivers that swing in most reads would raise the supply current at tt (timer rule deck).
XMINN master_in STROBE_N SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINP master_in STROBE SO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN master_n master_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP master_n master_in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFN master_fb master_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP master_fb master_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFBN master_in STROBE master_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFBP master_in STROBE_N master_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output register slave, transparent while STROBE is high
XSINN slave_in STROBE master_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSINP slave_in STROBE_N master_n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN slave slave_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP slave slave_in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFN slave_fb slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFP slave_fb slave VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFBN slave_in STROBE_N slave_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFBP slave_in STROBE slave_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q driver
* It drives about 17 fF (flip-flop input, 10 fF load, wire) from the slave's own feedback
* inverter, which is already the complement of the slave and takes the place of a first stage
* (tables: FO4 tt).
XQ2N Q slave_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2P Q slave_fb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends bocrin_column_io
