* hearef_amp_pair: input offset at balance, with the amplifier's own bias and cascodes around the pair

.param vdd=3.3
.param common=0.7

vsupply vdd 0 {vdd}
vinn inn 0 {common}

* Bias from 1 uA, sized as in the amplifier's stage
ibias pbias 0 1u
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=14
xmt tail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14
xmbn nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=14
xmdn1 nbias nbias dn 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20
xmdn2 dn nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20

* Cascode gate, about 0.65 V above the sink drains' level
xmbc ncas pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14
xmdc ncas ncas rc 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
xrc1 rc rc1 0 sky130_fd_pr__res_high_po w=0.35 l=650
xrc2 rc1 0 0 sky130_fd_pr__res_high_po w=0.35 l=650

* Folded cascodes into the mirror
xmca mir ncas fa 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4
xmcb out1 ncas fb 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4

* Unity-gain loop from out1 back to inp
* out1 falls as inp rises, so this closes a negative loop whose gain is the first stage's. At balance
* out1 sits within offset / gain of mir, well under a microvolt of input error.
* A DC operating point balances the loop whichever way the pair is wired, so the gain's sign is read
* from a small-signal step through vprobe.
eloop loop inn out1 mir 1
vprobe inp loop dc 0 ac 1

xdut vdd 0 inn inp tail fa fb nbias mir out1 hearef_amp_pair

.control
op
let offset_mv = (v(inp) - v(inn)) * 1000
let fa_v = v(fa)
let fb_v = v(fb)
let tail_v = v(tail)
let mir_v = v(mir)
let headroom_v = v(vdd) - v(tail)

* Operating point check
if (fa_v > 0.3) & (fb_v > 0.3) & (fa_v < 1.2) & (fb_v < 1.2) & (headroom_v > 0.2) & (mir_v < v(vdd) - 0.5) & (mir_v > 1.0) & (abs(offset_mv) < 50)
  echo "offset_mv = $&offset_mv"
else
  echo "pair not balanced: fa $&fa_v V, fb $&fb_v V, tail $&tail_v V, mir $&mir_v V, input difference $&offset_mv mV"
end
echo "tail_v = $&tail_v"
echo "fa_v = $&fa_v"
echo "mir_v = $&mir_v"

* Gain from inp - inn to out1 - mir at 1 Hz, inverting by design
ac lin 1 1 1
let gain = (v(out1) - v(mir)) / (v(inp) - v(inn))
let gain_real = real(gain)
let gain_db = db(gain)
if gain_real < 0
  echo "gain_sign = 1"
else
  echo "gain_sign = -1"
end
echo "gain_db = $&gain_db"
.endc
.end
