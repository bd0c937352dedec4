* Bocrin column sense trip against supply and BRL half-keeper hold

.include ../../cells/bocrin_bitcell.spice
.include ../../cells/bocrin_column.spice

.param vdd=1.8

* supplies, VGND tied down in place of the footer
vsupply supply 0 {vdd}
rsupply supply vdd 2
rfooter vgnd 0 1

* Every cell stores 1 with WRL low, so all 16 read stacks leak against the keeper. RPRE_N
* releases BRL at 1 ns and stays off for 20 ns, twice the float of a 50 MHz cycle. The forced
* BRL source is cut off before the transient.
vrpre rpre_pwl 0 PWL(0 0 0.95n 0 1.05n {vdd})
vrpre_off rpre_src rpre_pwl 0
rrpre rpre_src rpre_n 250
vbrl brl_force 0 {vdd}
rbrl brl_force brl 1

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 rpre_n 0 0 0 so bl blb brl vdd vgnd 0 bocrin_column

cbl bl 0 17.6f
cblb blb 0 17.6f
cbrl brl 0 17.6f

* sense copy for the trip table
vtrip_supply trip_vdd 0 {vdd}
vtrip_in trip_in 0 0
xtrip trip_in trip_out trip_vdd 0 bocrin_column_sense

.nodeset v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0
.nodeset v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.nodeset v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.nodeset v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.nodeset v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.nodeset v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.nodeset v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.nodeset v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.nodeset v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.nodeset v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.nodeset v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.nodeset v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.nodeset v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.nodeset v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.nodeset v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.nodeset v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
set num_threads=1
save v(trip_vdd) v(trip_out) v(brl) v(brl_force) i(vbrl)
dc vtrip_in 0 0.1 0.1
let corner_supply = v(trip_vdd)[0]
set corner_supply = "$&corner_supply"

* trip point over the supply range, and at this corner's supply
alter vtrip_supply dc = 1.62
dc vtrip_in 0 1.62 1m
meas dc trip_1v62 when v(trip_out)=0.81 fall=1
set trip_1v62 = "$&trip_1v62"
alter vtrip_supply dc = 1.8
dc vtrip_in 0 1.8 1m
meas dc trip_1v80 when v(trip_out)=0.9 fall=1
set trip_1v80 = "$&trip_1v80"
alter vtrip_supply dc = 1.98
dc vtrip_in 0 1.98 1m
meas dc trip_1v98 when v(trip_out)=0.99 fall=1
set trip_1v98 = "$&trip_1v98"
alter vtrip_supply dc = $corner_supply
dc vtrip_in 0 $corner_supply 1m
let half = $corner_supply / 2
meas dc trip_v when v(trip_out)=$&half fall=1
set trip_v = "$&trip_v"

* Net current that the column returns to a forced BRL, keeper less the 16 leaking stacks
alter vrpre_off dc = $corner_supply
dc vbrl $corner_supply 0 -1m
let hold_level = $trip_v + 0.15
meas dc i_restore find i(vbrl) when v(brl_force)=$&hold_level
let i_restore_ua = i_restore * 1e6
set i_restore_ua = "$&i_restore_ua"

* floating BRL held by the keeper alone
alter vrpre_off dc = 0
alter rbrl = 1e12
tran 10p 21n
meas tran brl_sense find v(brl) at=3.25n
meas tran brl_cycle_end find v(brl) at=11.35n
meas tran brl_long find v(brl) at=21n

let trip_1v62 = $trip_1v62
let trip_1v80 = $trip_1v80
let trip_1v98 = $trip_1v98
let trip_v = $trip_v
let trip_slope = (trip_1v98 - trip_1v62) / 0.36
let trip_fraction = trip_v / $corner_supply
let i_restore_ua = $i_restore_ua
let hold_margin_mv = (brl_sense - trip_v) * 1000
let cycle_end_margin_mv = (brl_cycle_end - trip_v) * 1000
let long_margin_mv = (brl_long - trip_v) * 1000
print trip_v trip_1v62 trip_1v80 trip_1v98 trip_slope trip_fraction
print i_restore_ua hold_margin_mv cycle_end_margin_mv long_margin_mv
.endc
