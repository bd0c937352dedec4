* Bocrin power: average supply current, alternating write and read of checkerboard and its inverse
.include ../cells/bocrin_sram256.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include power_top.inc
.include stim/power.inc
.include stim/wake_nodeset.inc
.include stim/far_column_nodes.inc
.param vdd=1.8
* start state: checkerboard by nodesets, so that no cell starts near its metastable point, where
* it would draw through current until the first write of its row or for the whole run.
.param pol=1
.csparam supply={vdd}

* KLU in place of ngspice's default solver, which spent most of a whole-macro transient
* factoring the matrix
.option klu

XDUT clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sleep vdd vss bocrin_sram256_power

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* Q loads, one hd flip-flop input and 10 fF each
* The flip-flops sit on their own supply so that VSUPPLY carries the macro alone. The charge
* into each flip-flop's input and the 10 fF still comes from the macro's Q driver.
VLOAD load_drive 0 {vdd}
RLOAD load_drive vdd_load 2
XLOAD0 vss q0 vss vss vdd_load vdd_load load_q0 sky130_fd_sc_hd__dfxtp_1
CLOAD0 q0 vss 10f
XLOAD1 vss q1 vss vss vdd_load vdd_load load_q1 sky130_fd_sc_hd__dfxtp_1
CLOAD1 q1 vss 10f
XLOAD2 vss q2 vss vss vdd_load vdd_load load_q2 sky130_fd_sc_hd__dfxtp_1
CLOAD2 q2 vss 10f
XLOAD3 vss q3 vss vss vdd_load vdd_load load_q3 sky130_fd_sc_hd__dfxtp_1
CLOAD3 q3 vss 10f
XLOAD4 vss q4 vss vss vdd_load vdd_load load_q4 sky130_fd_sc_hd__dfxtp_1
CLOAD4 q4 vss 10f
XLOAD5 vss q5 vss vss vdd_load vdd_load load_q5 sky130_fd_sc_hd__dfxtp_1
CLOAD5 q5 vss 10f
XLOAD6 vss q6 vss vss vdd_load vdd_load load_q6 sky130_fd_sc_hd__dfxtp_1
CLOAD6 q6 vss 10f
XLOAD7 vss q7 vss vss vdd_load vdd_load load_q7 sky130_fd_sc_hd__dfxtp_1
CLOAD7 q7 vss 10f
XLOAD8 vss q8 vss vss vdd_load vdd_load load_q8 sky130_fd_sc_hd__dfxtp_1
CLOAD8 q8 vss 10f
XLOAD9 vss q9 vss vss vdd_load vdd_load load_q9 sky130_fd_sc_hd__dfxtp_1
CLOAD9 q9 vss 10f
XLOAD10 vss q10 vss vss vdd_load vdd_load load_q10 sky130_fd_sc_hd__dfxtp_1
CLOAD10 q10 vss 10f
XLOAD11 vss q11 vss vss vdd_load vdd_load load_q11 sky130_fd_sc_hd__dfxtp_1
CLOAD11 q11 vss 10f
XLOAD12 vss q12 vss vss vdd_load vdd_load load_q12 sky130_fd_sc_hd__dfxtp_1
CLOAD12 q12 vss 10f
XLOAD13 vss q13 vss vss vdd_load vdd_load load_q13 sky130_fd_sc_hd__dfxtp_1
CLOAD13 q13 vss 10f
XLOAD14 vss q14 vss vss vdd_load vdd_load load_q14 sky130_fd_sc_hd__dfxtp_1
CLOAD14 q14 vss 10f
XLOAD15 vss q15 vss vss vdd_load vdd_load load_q15 sky130_fd_sc_hd__dfxtp_1
CLOAD15 q15 vss 10f

.control
save v(clk) i(vsupply) i(vload) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ i(v.xdut.vcontrol) i(v.xdut.vdecoder) i(v.xdut.vfooter) i(v.xdut.vcolumn) i(v.xdut.vio)
tran 20p $&tstop 0 200p

* last eight cycles, from the third rising edge
let from = 50n
let to = tstop
let big = 1e30
let idd_avg = big
let load_avg = big
meas tran idd_avg avg i(vsupply) from=$&from to=$&to
meas tran load_avg avg i(vload) from=$&from to=$&to
if idd_avg >= big or load_avg >= big
  echo "error: supply current not measured"
  quit 1
end
let idd_avg_ua = -idd_avg * 1e6
let load_avg_ua = -load_avg * 1e6
print idd_avg_ua load_avg_ua

* energy a cycle by block
* Cycles from an edge at 50 ns plus a multiple of 40 ns are writes, the others reads. Each
* window runs from its rising edge to the next, so it holds the precharge that follows. The
* column block has one supply pin, so its write cycles stand for the array and its bitlines and
* its read cycles for BRL and the sense.
let cycle = 20n
let cycles = (to - from) / cycle
let phase = floor((time - from) / cycle)
let write_window = 1 - (phase - 2 * floor(phase / 2))
let blocks_sum = 0
foreach block control decoder footer column io
  let current = i(v.xdut.v{$block})
  let in_writes = current * write_window
  let in_reads = current * (1 - write_window)
  let write_avg = big
  let read_avg = big
  meas tran write_avg avg in_writes from=$&from to=$&to
  meas tran read_avg avg in_reads from=$&from to=$&to
  if write_avg >= big or read_avg >= big
    echo "error: $block current not measured"
    quit 1
  end
  let {$block}_write_pj = write_avg * (to - from) / (cycles / 2) * supply * 1e12
  let {$block}_read_pj = read_avg * (to - from) / (cycles / 2) * supply * 1e12
  let {$block}_cycle_pj = ({$block}_write_pj + {$block}_read_pj) / 2
  let blocks_sum = blocks_sum + write_avg + read_avg
  print {$block}_write_pj {$block}_read_pj {$block}_cycle_pj
end

* the blocks must account for the whole supply current
let blocks_gap_pct = 100 * (blocks_sum + idd_avg) / idd_avg
print blocks_gap_pct
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
