bias start-up from a 20 us supply ramp
* ---------------------------------------------------------------------------
* startup.spice   sv_bias start-up from a supply ramp
* ---------------------------------------------------------------------------

* supply ramp, 0 V to vdd in 20 us
Vdd     vdd    0      pwl(0 0  20u {vdd}  45u {vdd})
Vbias   vdd    vdd_r  0

* buffer input, 0.70 V through 200 Ohm
Vin     src    0      0.70
Rin     src    in     200

* bias and buffer
Xbias   vdd_r  0      vbp    vcp    vbn    vbb    sv_bias
Xbuffer vdd    0      in     vbp    vbn    out    vcn    sv_buffer

* load
Xcap    out    0      sky130_fd_pr__cap_mim_m3_1  w=7 l=7

.tran 10n 45u

.control
save vbias#branch vcp vbn vbb
run

* ---------------------------------------------------------------------------
* Bias current
* ---------------------------------------------------------------------------

* The bias current is the whole supply current of sv_bias, read at Vbias.
* It is the sum of every branch that the reference current is mirrored
* into, and it reads near zero in the zero-current state.
let ibias  = i(Vbias)
let ifinal = ibias[length(ibias) - 1]

* Settling ends at the last sample after the ramp that lies outside 2% of
* the final current.
let outside = (abs(ibias - ifinal) gt 0.02*abs(ifinal)) * (time gt 20u)
let settle  = vecmax(time*outside) - 20u
if settle < 0
  let settle = 0
end

let settle_us = settle*1e6
let ibias_ua  = ifinal*1e6
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

* Each output settles at the last sample after the ramp that lies more
* than 5 mV from its final value. The index on the loop variable ends its
* name, so that a suffix can follow it in the figure's name.
foreach node vcp vbn vbb
  let wave    = v($node)
  let final   = wave[length(wave) - 1]
  let outside = (abs(wave - final) gt 5m) * (time gt 20u)
  let settle  = vecmax(time*outside) - 20u
  if settle < 0
    let settle = 0
  end
  let settle_us = settle*1e6
  echo "$node[0]_v = $&final"
  echo "$node[0]_settle_us = $&settle_us"
end
.endc
.end
