track offset split into its channel-length terms at 0.70 V
* ---------------------------------------------------------------------------
* track_offset.spice   lambda_n and lambda_p shares of the track offset
* ---------------------------------------------------------------------------

.include ../cells/sv_core.spice

* supplies and input
Vdd    vdd   0     {vdd}
Vin    vin   0     0.70

* static track phase
Vph1   ph1   0     {vdd}
Vph2   ph2   0     0

* core alone, loaded by its follower's input
Xcore  vdd 0 vin ph1 ph2 out   sv_core
Cout   out   0     8f

.control
op

* one finger of each device at its operating point
let lambda_p = @m.xcore.xmp1a.msky130_fd_pr__pfet_01v8[gds]/@m.xcore.xmp1a.msky130_fd_pr__pfet_01v8[id]
let lambda_n = @m.xcore.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gds]/@m.xcore.xmn2a.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_id_n  = @m.xcore.xmn2a.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcore.xmn2a.msky130_fd_pr__nfet_01v8_lvt[id]
let a_minus_b = v(xcore.a) - v(out)

* Mp1 and Mp2 differ by lambda_p (V_A - V_B), the B and A pull-downs by
* lambda_n (V_A - V_B), and Mn2 (two of three units) closes the loop.
let share_p = 1.5*abs(lambda_p)*a_minus_b/gm_id_n*1000
let share_n = 1.5*abs(lambda_n)*a_minus_b/gm_id_n*1000
let offset  = (v(out) - v(vin))*1000
let a_minus_b_mv = a_minus_b*1000

echo "va_minus_vb_mv = $&a_minus_b_mv"
echo "lambda_p_per_v = $&lambda_p"
echo "lambda_n_per_v = $&lambda_n"
echo "gm_over_id_n = $&gm_id_n"
echo "offset_lambda_p_mv = $&share_p"
echo "offset_lambda_n_mv = $&share_n"
echo "track_offset_mv = $&offset"
.endc

.end
