* Bocrin 8T bitcell with the second pull-up misnamed XPU0, for the tests

.subckt bocrin_bitcell BL BLB BRL WL WRL VDD VGND VSS

* Drain and source areas and perimeters are those that Magic extracts from a middle row of the
* drawn column, where mirrored rows share the bitline, VDD and VGND contacts and a node's
* diffusion is split between the devices on it.

* pull-ups
* A 0.5 um channel keeps the sleep leakage of the array on the NMOS side, where the raised VGND can cut it
* (tables: off current pfet L=0.5 ff_hot).
XPU0 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1113 as=0.063 pd=1.37 ps=0.72
XPU0 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1113 as=0.063 pd=1.37 ps=0.72

* pull-downs
* Cell ratio 1.5 over the access device, for read stability while WL is high on precharged bitlines
* at the start of a write (tables: ID/W nfet_01v8 L=0.15 tt).
XPD0 q qb VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.13355 as=0.0896 pd=1.145 ps=0.92
XPD1 qb q VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.13355 as=0.0896 pd=1.145 ps=0.92

* access devices, minimum width
XPG0 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.13355 pd=0.7 ps=1.145
XPG1 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.13355 pd=0.7 ps=1.145

* read stack
* Sized so that row 15 discharges BRL to 150 mV below the sense trip well inside the strobe delay
* at fs_hot (tables: ID/W nfet_01v8 L=0.15 tt).
XNR1 read q VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2121 as=0.1176 pd=1.345 ps=1.12
XNR2 BRL WRL read VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2121 pd=1.12 ps=1.345

.ends bocrin_bitcell
