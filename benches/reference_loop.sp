Rielna bias reference loop gain
.include @HEADER@
.include @NETLIST@

* supply and outputs held at their running voltages
vsup vcc_rf 0 {vdd}
vvb1 ibias 0 1.1
vvg idac 0 0.55
xref vcc_rf ibias idac 0 bias_reference_loop

.control
set num_threads=1
op
let running = 1e6*abs(i(vvb1))
echo "loop_ibias_ua = $&running"
ac dec 20 1k 100g
let loop = v(xref.@RETURN@)/v(xref.@BROKEN@)
let loopmag = mag(loop)
let loopdc = real(loop[0])
let loopmax = vecmax(loopmag)
let atmax = vecmax(frequency*(loopmag ge loopmax))
echo "loop_gain_dc = $&loopdc"
echo "loop_gain_max = $&loopmax"
echo "loop_gain_max_hz = $&atmax"
.endc
.end
