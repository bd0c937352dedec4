* Bocrin model timing: read phase, read word line, strobe timer and output register against the supply
* bocrin.timing runs this deck with the kit header of the corner and the sign-off netlist in front
* of it, and writes the supplies into the list at the top of the control section. VSS is ground
* and every input swings to the supply.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/model_registers.inc
.param vdd=1.8
.param edge=0.3n

* The supply moves between runs by alter, which keeps the loaded circuit. Setting up the kit's
* devices took 9.4 s for the 690 of this deck (tt), more than the five runs together, so a
* reload for each supply would double the cost.
VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0

* one rising clock edge through 250 ohm, 100 ps from 0 to the supply
VCLK clk_unit 0 pwl(0 0 {edge-50p} 0 {edge+50p} 1)
BCLK clk_drive 0 V=v(VDD)*v(clk_unit)
RCLK clk_drive CLK 250

* a read of row 15
REN VDD EN 1k
RWE VSS WE 1k
RA0 VDD A0 1k
RA1 VDD A1 1k
RA2 VDD A2 1k
RA3 VDD A3 1k
RSL VSS SLEEP 1k

XCTL CLK EN WE A0 A1 A2 A3 SLEEP AL0 AL1 AL2 AL3 LAT LAT_N PRE_N RPRE_N WPH RPH WEN STROBE STROBE_N
+ VDD VSS bocrin_control
XDEC AL0 AL1 AL2 AL3 WPH RPH
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ VDD VSS bocrin_decoder

* column loads
* One schematic column stands for all 16 in the way model_registers.inc describes, with 15 times
* its current drawn beside it from each line that the control and the decoder drive along the
* array. The other word lines stay low in a read and see one column. The column carries the
* wiring that the extraction of the drawn column measures on its nets, as the macro's top level
* does. VGND is tied to VSS: the footer only slows the BRL discharge, which this deck leaves to
* the sense margin.
.subckt model_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN VDD VSS
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 WRL15
+ PRE_N RPRE_N WEN VDD VSS SO BL BLB BRL VDD VSS VSS bocrin_column
CBL BL VSS 5.7f
CBLB BLB VSS 5.5f
CBRL BRL VSS 6.8f
CSO SO VSS 1.9f
CPRE PRE_N VSS 1.8f
CRPRE RPRE_N VSS 1.8f
CWEN WEN VSS 1.4f
CWL15 WL15 VSS 2.3f
CWRL15 WRL15 VSS 1.9f
.ends model_column
XCOLUMN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WRL0 WRL1 WRL2 WRL3 WRL4 WRL5 WRL6 WRL7 WRL8 WRL9 WRL10 WRL11 WRL12 WRL13 WRL14 wrl15_c
+ pre_n_c rpre_n_c wen_c VDD VSS model_column
VC_WRL15 WRL15 wrl15_c 0
FC_WRL15 WRL15 0 VC_WRL15 15
VC_PRE_N PRE_N pre_n_c 0
FC_PRE_N PRE_N 0 VC_PRE_N 15
VC_RPRE_N RPRE_N rpre_n_c 0
FC_RPRE_N RPRE_N 0 VC_RPRE_N 15
VC_WEN WEN wen_c 0
FC_WEN WEN 0 VC_WEN 15

* row 15 holds 1, so that its read stack pulls BRL down as in a read of 1
* The other rows settle to a state of their own. Nodesets on them made each operating point
* three times slower.
.nodeset v(xcolumn.xcol.xcell15.q)={vdd} v(xcolumn.xcol.xcell15.qb)=0

* high once both outputs have settled, for the breakpoint that ends each run
BDONE done 0 V=u(v(q_rise)-0.9*v(VDD))*u(0.1*v(VDD)-v(q_fall))

.control
set num_threads=1
set supplies = ( 1.8 )

* Vectors made before the first analysis live in the constants plot, where every later plot finds
* them. One made after an analysis belongs to that analysis's plot and is lost at the next.
let run = 0
let bound = 0
let largest_step = 0

save v(clk) v(rph) v(wrl15) v(strobe) v(q_rise) v(q_fall) v(xcolumn.xcol.xcell15.q) v(done)
stop when v(done) > 0.5

* each supply in turn, up to where both outputs have settled
* The bound only ends a run whose outputs never settle.
foreach level $supplies
  alter vsupply dc = $level
  let bound = 20n * (1.8 / $level)^6
  let largest_step = bound / 400
  tran 5p $&bound 0 $&largest_step
  wrdata timing_{$&run}.txt v(clk) v(rph) v(wrl15) v(strobe) v(q_rise) v(q_fall)
  + v(xcolumn.xcol.xcell15.q)
  echo "supply $&run $level"
  let run = run + 1
end
.endc
.end
