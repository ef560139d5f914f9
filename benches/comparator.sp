Trim comparator testbench

* strobe timeline, in strobe edges from the first
.param period=10n first_edge=100n
.func edge(k) {first_edge + k*period}
.param rise_edge=6 fall_edge=9
.param ramp_first=14 ramp_last=174
.param low_edge=175 low_flip_edge=190 high_edge=194 high_flip_edge=209 last_edge=213
.param stop_ramp={edge(last_edge) + 9.5n} stop_timing={edge(fall_edge + 1) + 5n}

* input levels
.param vcm=0.30 vcm_low=0.18 vcm_high=0.45
.param ramp_span=8m cm_overdrive=6m timing_overdrive=1m

* source network
.param rsense=808 rref=3232 rtester=1meg
.param rref_total={rref*rtester/(rref + rtester)}

* values read by the control block
.csparam supply={vdd_lo}
.csparam idle_from={first_edge/2}
.csparam idle_to={first_edge - 5n}
.csparam period={period}
.csparam rise_edge={rise_edge}
.csparam fall_edge={fall_edge}
.csparam ramp_first={ramp_first}
.csparam ramp_last={ramp_last}
.csparam low_edge={low_edge}
.csparam low_flip_edge={low_flip_edge}
.csparam high_edge={high_edge}
.csparam high_flip_edge={high_flip_edge}
.csparam last_edge={last_edge}
.csparam ramp_span={ramp_span}
.csparam stop_ramp={stop_ramp}
.csparam stop_timing={stop_timing}

* supplies
vsupply vdd_lo 0 {vdd_lo}
vbuffers vdd_buffers 0 {vdd_lo}

* strobe through the kit buffer
vclock clock 0 pulse(0 {vdd_lo} {first_edge} 100p 100p 4.9n {period})
xstrobe_buffer strobe clock vdd_buffers 0 sg13g2_buf_1

* device under test and its load
xcmp inp inn strobe out vdd_lo 0 comparator
xout_buffer out_load out vdd_buffers 0 sg13g2_buf_1

* The operating point can land the SR latch on its metastable point, which would spoil the
* idle current read before the first strobe.
.ic v(out)=0

* common mode of both inputs
vcm_inp cm_inp 0 pwl(0 {vcm}
+ {edge(low_edge)+2n} {vcm} {edge(low_edge)+3n} {vcm_low}
+ {edge(high_edge)+2n} {vcm_low} {edge(high_edge)+3n} {vcm_high})

* Each step to the timing overdrive overshoots to twice its size for 4 ns, so that the 3.6 ns
* input filter has settled when the next strobe decides.
vdelta delta cm_inp pwl(0 {-timing_overdrive}
+ {edge(rise_edge-1)+2n} {-timing_overdrive} {edge(rise_edge-1)+2.1n} {2*timing_overdrive}
+ {edge(rise_edge-1)+6n} {2*timing_overdrive} {edge(rise_edge-1)+6.1n} {timing_overdrive}
+ {edge(fall_edge-1)+2n} {timing_overdrive} {edge(fall_edge-1)+2.1n} {-2*timing_overdrive}
+ {edge(fall_edge-1)+6n} {-2*timing_overdrive} {edge(fall_edge-1)+6.1n} {-timing_overdrive}
+ {edge(fall_edge+2)+2n} {-timing_overdrive} {edge(fall_edge+2)+2.1n} {-ramp_span}
+ {edge(ramp_first)} {-ramp_span} {edge(ramp_last)} {ramp_span}
+ {edge(low_edge)+2n} {ramp_span} {edge(low_edge)+3n} {-cm_overdrive}
+ {edge(low_flip_edge)+2n} {-cm_overdrive} {edge(low_flip_edge)+2.1n} {cm_overdrive}
+ {edge(high_edge)+2n} {cm_overdrive} {edge(high_edge)+3n} {-cm_overdrive}
+ {edge(high_flip_edge)+2n} {-cm_overdrive} {edge(high_flip_edge)+2.1n} {cm_overdrive})

* offset of this sample, set before the timing run
vshift sense_source delta dc 0

* replica sense resistor and filter
rsense sense_source sense {rsense}
rfilter_inp sense inp 1k
cfilter_inp inp 0 2p

* tester current into rref, and filter
iref 0 reference pwl(0 {vcm/rref_total}
+ {edge(low_edge)+2n} {vcm/rref_total} {edge(low_edge)+3n} {vcm_low/rref_total}
+ {edge(high_edge)+2n} {vcm_low/rref_total} {edge(high_edge)+3n} {vcm_high/rref_total})
rref reference 0 {rref}
rtester reference 0 {rtester}
ctester reference 0 2p
rfilter_inn reference inn 1k
cfilter_inn inn 0 2p

* Unloaded copies of both source networks give the undisturbed inputs. Offset, overdrive and
* kickback are read against them.
rsense_quiet sense_source sense_quiet {rsense}
rfilter_inp_quiet sense_quiet inp_quiet 1k
cfilter_inp_quiet inp_quiet 0 2p
iref_quiet 0 reference_quiet pwl(0 {vcm/rref_total}
+ {edge(low_edge)+2n} {vcm/rref_total} {edge(low_edge)+3n} {vcm_low/rref_total}
+ {edge(high_edge)+2n} {vcm_low/rref_total} {edge(high_edge)+3n} {vcm_high/rref_total})
rref_quiet reference_quiet 0 {rref}
rtester_quiet reference_quiet 0 {rtester}
ctester_quiet reference_quiet 0 2p
rfilter_inn_quiet reference_quiet inn_quiet 1k
cfilter_inn_quiet inn_quiet 0 2p

.control
set num_threads=1
save v(inp) v(inn) v(inp_quiet) v(inn_quiet) v(strobe) v(out) i(vsupply)
let half = supply/2

* run the ramp and the common-mode ends
echo "comparator: ramp and common-mode run to $&stop_ramp s"
tran 10p $&stop_ramp 0 50p

let edge_zero = 0
meas tran edge_zero when v(strobe)=$&half rise=1 > /dev/null
let source_diff = v(inp_quiet) - v(inn_quiet)
let residual = v(inp) - v(inp_quiet) - v(inn) + v(inn_quiet)

* read the idle current before the first strobe
let idle = 0
meas tran idle avg i(vsupply) from=$&idle_from to=$&idle_to > /dev/null
let idle_ua = -idle*1e6

* Read kickback from the first strobe on, but not for three strobes after each common-mode step,
* where the input capacitance makes the pins lag their unloaded copies.
let kick_inp = abs(v(inp) - v(inp_quiet))
let kick_inn = abs(v(inn) - v(inn_quiet))
let window_start = vector(3)
let window_stop = vector(3)
let window_start[0] = edge_zero
let window_stop[0] = edge_zero + low_edge*period
let window_start[1] = edge_zero + (low_edge + 3)*period
let window_stop[1] = edge_zero + high_edge*period
let window_start[2] = edge_zero + (high_edge + 3)*period
let window_stop[2] = stop_ramp
let kick_mv = 0
let j = 0
while j lt 3
  let from = window_start[j]
  let to = window_stop[j]
  let kick_inp_max = 0
  let kick_inn_max = 0
  meas tran kick_inp_max max kick_inp from=$&from to=$&to > /dev/null
  meas tran kick_inn_max max kick_inn from=$&from to=$&to > /dev/null
  let kick_mv = max(kick_mv, 1e3*max(kick_inp_max, kick_inn_max))
  let j = j + 1
end

* judge every decision from the ramp on
let errors = 0
let found = 0
let offset = 0
let residual_max = 0
let k = ramp_first
while k le last_edge
  let t_edge = edge_zero + k*period
  let t_read = t_edge + 9n
  let diff = 0
  meas tran diff find source_diff at=$&t_edge > /dev/null
  let level = 0
  meas tran level find v(out) at=$&t_read > /dev/null
  let decision = level gt half

  if abs(diff) ge 5e-3
    if decision ne (diff gt 0)
      let errors = errors + 1
      echo "comparator: wrong decision at edge $&k, input $&diff V"
    end
  end

  if k le ramp_last
    let left = 0
    meas tran left find residual at=$&t_edge > /dev/null
    if abs(left) gt residual_max
      let residual_max = abs(left)
    end
    if decision and (found eq 0)
      let found = 1
      let offset = diff
    end
  end

  let k = k + 1
end

* The last three decisions of each common-mode hold must see 5 mV, or they test nothing.
let checks = vector(12)
let checks[0] = low_flip_edge - 2
let checks[1] = low_flip_edge - 1
let checks[2] = low_flip_edge
let checks[3] = high_edge - 2
let checks[4] = high_edge - 1
let checks[5] = high_edge
let checks[6] = high_flip_edge - 2
let checks[7] = high_flip_edge - 1
let checks[8] = high_flip_edge
let checks[9] = last_edge - 2
let checks[10] = last_edge - 1
let checks[11] = last_edge
let j = 0
while j lt 12
  let t_edge = edge_zero + checks[j]*period
  let diff = 0
  meas tran diff find source_diff at=$&t_edge > /dev/null
  if abs(diff) lt 5e-3
    let errors = errors + 1
    let edge_index = checks[j]
    echo "comparator: edge $&edge_index sees only $&diff V"
  end
  let j = j + 1
end

if found eq 0
  echo "comparator: no decision of 1 over the ramp, offset beyond $&ramp_span V"
  quit 1
end
let offset_mv = offset*1e3
let kick_residual_mv = residual_max*1e3
echo "offset_mv = $&offset_mv"
echo "kick_mv = $&kick_mv"
echo "kick_residual_mv = $&kick_residual_mv"
echo "polarity_errors = $&errors"
echo "idle_ua = $&idle_ua"
set offset_volts = $&offset

* time both polarities at the offset plus and minus the overdrive
echo "comparator: timing run at an offset of $&offset_mv mV"
alter vshift dc = $&offset
tran 10p $&stop_timing 0 50p

let source_diff = v(inp_quiet) - v(inn_quiet)
let edge_zero = 0
meas tran edge_zero when v(strobe)=$&half rise=1 > /dev/null
let t_rise_edge = edge_zero + rise_edge*period
let t_fall_edge = edge_zero + fall_edge*period

* out must change at exactly these two strobes
let level_before = 1
let level_rise = 0
let level_fall = 1
meas tran level_before find v(out) at=$&t_rise_edge > /dev/null
meas tran level_rise find v(out) at=$&t_fall_edge > /dev/null
meas tran level_fall find v(out) at=$&stop_timing > /dev/null
if (level_before gt half) or (level_rise lt half) or (level_fall gt half)
  echo "comparator: out did not follow the timing steps"
  quit 1
end

let out_rise = 0
let out_fall = 0
meas tran out_rise when v(out)=$&half rise=1 td=$&t_rise_edge > /dev/null
meas tran out_fall when v(out)=$&half fall=1 td=$&t_fall_edge > /dev/null
let decision_ns = 1e9*max(out_rise - t_rise_edge, out_fall - t_fall_edge)

let overdrive_rise = 0
let overdrive_fall = 0
meas tran overdrive_rise find source_diff at=$&t_rise_edge > /dev/null
meas tran overdrive_fall find source_diff at=$&t_fall_edge > /dev/null
let offset = $offset_volts
let decision_overdrive_mv = 1e3*min(overdrive_rise - offset, offset - overdrive_fall)

echo "decision_ns = $&decision_ns"
echo "decision_overdrive_mv = $&decision_overdrive_mv"
.endc

.end
