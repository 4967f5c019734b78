* ------------------------------------------------------------------------------
* behavioural.spice      behavioural stand-in for minrot_core, loop values only
* ------------------------------------------------------------------------------
*
* Ideal pump, filter and phase-domain oscillator with XSPICE PFDs, for fixing
* the loop values and the lock measurement before the transistor cells exist.
* It is a bench model and is never part of the IP. The PFD controller is
* reduced to the arming sequence for coarse = 1 (codes 16 to 31).

.param icp=1.2m r1=1.6k c1=200p c2=3.5p r3=5k c3=1.2p
.param kvco=120e6 vlock=0.83 kquad=-20e6 fref=250e6

.subckt minrot_core ref clk_out enable watch preset code0 code1 code2 code3 code4
+ phase band0 band1 band2 icp_scale0 icp_scale1 icp_scale2 preset_sel0 preset_sel1 preset_sel2
+ pair_error phi0 phi180 ref_r vdd vss

* ---- reference path ------------------------------------------------------------
rrefp   ref    ref_p   10
rrefq   ref    ref_q   10
rrefr   ref    ref_r   10
cref    ref_p  vss     5f
cref2   ref_q  vss     5f
cref3   ref_r  vss     5f

* ---- oscillator and divider phase ---------------------------------------------
* th counts Phi0 cycles away from the reference rate, so its value stays small
bth     vss    th      i='1e-9 * ((2e9 + kvco * (v(vctrl) - vlock) + kquad * (v(vctrl) - vlock)^2) / 8 - fref)'
cth     th     vss     1e-9
bphi0   phi0   vss     v='0.5 * v(vdd) * (1 + tanh(20 * sin(2 * pi * (fref * time + v(th)))))'
bphi180 phi180 vss     v='0.5 * v(vdd) * (1 - tanh(20 * sin(2 * pi * (fref * time + v(th)))))'
bstrobe strobe vss     v='0.5 * v(vdd) * (1 + tanh(20 * sin(2 * pi * (fref * time + v(th) - 0.25))))'
bclk    clk_out vss    v='0.5 * v(vdd) * (1 + tanh(5 * sin(2 * pi * 8 * (fref * time + v(th)))))'

* ---- digital side ----------------------------------------------------------------
aadc    [ref_p ref_q phi0 phi180 strobe enable] [d_refp d_refq d_phi0 d_phi180 d_strobe d_enable] adc
apull   d_high pullup

* arming after enable: two Phi0 edges, then the strobe at Phi0 + 1 ns
aarm1   d_enable d_phi0   NULL NULL d_arm1 d_null1 flop
aarm2   d_arm1   d_phi0   NULL NULL d_arm2 d_null2 flop
aarm3   d_arm2   d_strobe NULL NULL d_arm  d_narm  flop

* PFD P (reference against Phi0) and PFD Q (reference against Phi180)
aupp    d_high d_refp   NULL d_rstp d_upp d_null3 flopreset
adnp    d_high d_phi0   NULL d_rstp d_dnp d_null4 flopreset
aandp   [d_upp d_dnp] d_bothp reset_and
aorp    [d_bothp d_narm] d_rstp gate_or
aupq    d_high d_refq   NULL d_rstq d_upq d_null5 flopreset
adnq    d_high d_phi180 NULL d_rstq d_dnq d_null6 flopreset
aandq   [d_upq d_dnq] d_bothq reset_and
aorq    [d_bothq d_narm] d_rstq gate_or
adac    [d_upp d_dnp d_upq d_dnq] [upp dnp upq dnq] dac

* ---- weighted pumps and filter -------------------------------------------------
* n_Q cells on pump Q from the code, coarse bit code4
bnq     nq     vss     v='(v(code4) > 0.9) ? 32 - (8 * (v(code3) > 0.9) + 4 * (v(code2) > 0.9) + 2 * (v(code1) > 0.9) + (v(code0) > 0.9) + 16) : (8 * (v(code3) > 0.9) + 4 * (v(code2) > 0.9) + 2 * (v(code1) > 0.9) + (v(code0) > 0.9))'
bpump   vss    cp      i='icp / 16 * ((16 - v(nq)) * (v(upp) - v(dnp)) + v(nq) * (v(upq) - v(dnq)))'
rz      cp     c1top   {r1}
cz      c1top  vss     {c1}
cp2     cp     vss     {c2}
rpole   cp     vctrl   {r3}
cpole   vctrl  vss     {c3}

rpair   pair_error vss 1meg

.model adc       adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac       dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model pullup    d_pullup
.model flop      d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model flopreset d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model reset_and d_and(rise_delay=150p fall_delay=20p)
.model gate_or   d_or(rise_delay=1p fall_delay=1p)

.ends minrot_core
