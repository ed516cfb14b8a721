noise estimate from .noise, track and a static hold stand-in
* ---------------------------------------------------------------------------
* noise.spice   output noise in track and hold, from .noise
* ---------------------------------------------------------------------------

* KLU breaks .noise. The Sparse solver is named here in case an option
* elsewhere selects KLU.
.option sparse

* ---------------------------------------------------------------------------
* Track-and-hold at 0.70 V, static track phase
* ---------------------------------------------------------------------------

* supplies, input and phases
Vdd      vdd      0        {vdd}
Vin      vins     0        dc 0.70 ac 1
Rin      vins     vin      200 noisy=0    $ the source's noise belongs to the driver
Vph1     ph1      0        {vdd}
Vph2     ph2      0        0

* core with its bias, buffer and a comparator-sized load
Xcore    vdd 0 vin ph1 ph2 vcn vcp vbb so     sv_core
Xbias    vdd 0 vbp vcp vbn vbb                sv_bias
Xbuffer  vdd 0 so vbp vbn vout vcn            sv_buffer
XCload   vout 0  sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* held gates
* With PH1 low the off switches leave G2, G3 and G4 floating, and a static
* operating point would set them by gmin and junction leakage. A 1 TH
* inductor gives each gate its track value at DC. It is open from about
* 1 Hz up and adds no noise, and over the band the gates hold as they do
* after the sampling edge.
Lg2      xcore.g2  xcore.b  1e12
Lg3      xcore.g3  vin     1e12
Lg4      xcore.g4  vin     1e12

* held value probe
* In hold node B settles where Mn1 and Mn2 sink what Mn3 and Mn4 draw, so
* it moves by G3 + 2 G4 - 2 G2 in unit terms. The probe loads no node and
* has no noise.
Bheld    held     0        v = v(xcore.g3) + 2*v(xcore.g4) - 2*v(xcore.g2)

* ---------------------------------------------------------------------------
* Follower stand-in, a second bias and buffer
* ---------------------------------------------------------------------------

* The follower's gate sits on a kit capacitor the size of the ten held
* fingers and Cff, and reaches node B's voltage through a 1 TH inductor.
* Its output carries the follower and bias noise without the core.
Vgate    gatedc   0        0.70
Lgate    gatedc   gate     1e12
XCgate   gate 0   sky130_fd_pr__cap_mim_m3_1  w=13.5 l=13.5    $ about 370 fF
Xbias2   vdd 0 vbp2 vcp2 vbn2 vbb2            sv_bias
Xbuffer2 vdd 0 gate vbp2 vbn2 vout2 vcn2      sv_buffer
XCload2  vout2 0  sky130_fd_pr__cap_mim_m3_1  w=7 l=7

* temperature for the hand check
Bkelvin  kelvin   0        v = temper + 273.15

.control

* ---------------------------------------------------------------------------
* Operating point and gain
* ---------------------------------------------------------------------------
op
let nodeb   = v(xcore.b)
let supply  = v(vdd)
let kelvin  = v(kelvin)
set supply  = "$&supply"
set kelvin  = "$&kelvin"
alter vgate dc = $&nodeb

* The track gain from VIN to VOUT carries the held value to VOUT.
tf v(vout) vin
let gain = transfer_function
set gain = "$&gain"

* ---------------------------------------------------------------------------
* Track
* ---------------------------------------------------------------------------
* The figures integrate from 1 kHz to 100 GHz at 20 points a decade. The
* hold figures take the same band, because the comparator takes a point
* sample of VOUT and the output pole, not a comparator bandwidth, limits
* the noise that it sees.

* VOUT, with each device's share
noise v(vout) vin dec 20 1k 100g 1
let track       = onoise_total*1e6
let shift_share = sqrt(onoise_total_r.xbuffer.xrsh.x0.rbody^2 + onoise_total_r.xbuffer.xrsh.x0.rhead^2)*1e6
let bias_share  = sqrt(onoise_total_r.xbias.xr.x0.rbody^2 + onoise_total_r.xbias.xr.x0.rhead^2)*1e6
set track       = "$&track"
set shift_share = "$&shift_share"
set bias_share  = "$&bias_share"

* held value that the sampling edge freezes
noise v(held) vin dec 20 1k 100g
let sampled = onoise_total*1e6
set sampled = "$&sampled"

* ---------------------------------------------------------------------------
* Hold stand-in, PH1 low and PH2 high
* ---------------------------------------------------------------------------
alter vph1 dc = 0
alter vph2 dc = $supply

* whole circuit, the core's hold loop with the follower and bias
noise v(vout) vin dec 20 1k 100g
let hold = onoise_total*1e6
set hold = "$&hold"

* follower and bias alone
noise v(vout2) vin dec 20 1k 100g
let follower = onoise_total*1e6
set follower = "$&follower"

* ---------------------------------------------------------------------------
* Hand check and one held read
* ---------------------------------------------------------------------------
* A finger of cells/sv_core.spice is 5.5/1.1 um and holds 2/3 of its oxide
* in saturation plus both overlaps (toxe 4.148 nm, cgso and cgdo 0.239 fF/um
* in the kit's nfet_01v8_lvt). G3 has two fingers and G2 and G4 four each,
* and G3 + 2 G4 - 2 G2 carries 2.5 kT over one finger's capacitance.
let cox     = 3.9*8.854e-12/4.148e-9
let cfinger = 2/3*cox*5.5e-6*1.1e-6 + 2*0.239e-9*5.5e-6
let ktc     = sqrt(2.5*1.380649e-23*$kelvin/cfinger)*1e6
let finger  = cfinger*1e15

* The sampled part reaches VOUT through the gain, and the hold noise adds
* to it, uncorrelated.
let read    = sqrt(($sampled*$gain)^2 + $hold^2)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Poly resistors that make no noise would understate the figures. The run
* fails without figures when either share is zero.
let quiet = ($shift_share <= 0) + ($bias_share <= 0)
if quiet > 0
  echo "a poly resistor made no noise in .noise, no figure"
  quit 1
end
echo "track_noise_uv = $track"
echo "sampled_noise_uv = $sampled"
echo "ktc_noise_uv = $&ktc"
echo "finger_gate_ff = $&finger"
echo "hold_noise_uv = $hold"
echo "follower_noise_uv = $follower"
echo "read_noise_uv = $&read"
echo "shift_resistor_noise_uv = $shift_share"
echo "bias_resistor_noise_uv = $bias_share"
echo "track_gain = $gain"
.endc

.end
