* Bocrin write_ncurve: N-curves of row 15 with its word line high and both bitlines precharged
.include ../cells/bocrin_sram256.spice
.include stim/write_nodeset.inc
.param vdd=1.8
.csparam supply={vdd}

* supplies through 2 ohm
VSUPPLY vdd_drive 0 {vdd}
RVDD vdd_drive vdd 2
RVSS vss 0 2

* footer on
VSLEEP sleep_drive 0 0
RSLEEP sleep_drive sleep 1k
XFOOTER sleep vgnd vdd vss bocrin_footer

* WL15 high, precharges on, write drivers and read off
XCOLUMN vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss so bl blb brl vdd vgnd vss bocrin_column

* sweep sources, connected through 1 mohm when in use
VQ sweep_q 0 0
RQ sweep_q xcolumn.xcell15.q 1e15
VQB sweep_qb 0 0
RQB sweep_qb xcolumn.xcell15.qb 1e15

.control
let vstop = supply + 0.1
set vstop = "$&vstop"
alter rq = 1m
dc vq -0.1 $vstop 0.005
let iin = -i(vq)
wrdata write_q.txt iin
alter rq = 1e15
alter rqb = 1m
dc vqb -0.1 $vstop 0.005
let iin = -i(vqb)
wrdata write_qb.txt iin
.endc
.end
