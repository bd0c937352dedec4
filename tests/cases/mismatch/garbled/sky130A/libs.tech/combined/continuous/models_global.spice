* Matching constants, twice those of sky130A
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 6.712e-O3 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 1.1712e-02 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt = 1.100e-02 ;  Pmos HighVt VT
