* Bocrin model timer: delvto sensitivities of the strobe path from RPH to STROBE
* bocrin.timing runs this deck after benches/model_timing.sp at the corner supply. It copies the
* strobe path's instances out of bocrin_control in the sign-off netlist into model_timer_path.inc,
* with RPH as that deck recorded it, and writes the path's devices into the list of the control
* section. Every device of the path is rerun with its delvto 10 mV up. The decoder, the column
* and the rest of the control are left out, since none of them lies on the path once RPH is
* replayed. In the whole deck a run took about 1.4 s at tt, here about 0.15 s.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/model_registers.inc
.include model_timer_path.inc
.param vdd=1.8
.csparam strobe_high={0.9*vdd}

VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0

* the registers' data latches stay closed, as they are through a read
RLAT VSS LAT 1k
RLATN VDD LAT_N 1k

.control
set num_threads=1
set timer_devices = ( )

* Vectors made before the first analysis live in the constants plot, where every later plot finds
* them. One made after an analysis belongs to that analysis's plot and is lost at the next.
let run = 0
let nominal = 0
let shifted = 0
let applied = 0
let restored = 0
let device_w = 0
let device_l = 0

* Steps of at most 10 ps put the shifts within 1 % of those at 2 ps (tt and ss_cold); at 20 ps
* they came out up to 5 % off.
save v(rph) v(strobe)
stop when v(strobe) > $&strobe_high
tran 1p 20n 0 10p
wrdata timer_nominal.txt v(rph) v(strobe)

foreach device $timer_devices
  let nominal = @m.{$device}[delvto]
  let shifted = nominal + 0.01
  alter @m.{$device}[delvto] = $&shifted
  let applied = @m.{$device}[delvto]
  tran 1p 20n 0 10p
  wrdata timer_{$&run}.txt v(rph) v(strobe)
  alter @m.{$device}[delvto] = $&nominal
  let restored = @m.{$device}[delvto]
  let device_w = @m.{$device}[w]
  let device_l = @m.{$device}[l]
  echo "timer $&run $device $&nominal $&applied $&restored $&device_w $&device_l"
  let run = run + 1
end
.endc
.end
