* pair_p: input offset of diff_pair_p_w4_l1 with ideal loads, found by a high-gain loop
* --- parameters
.param itail=20u vcm=0.4 rload=20k
* --- sources and loads
VDD vdd 0 {vdd}
ITAIL vdd s {itail}
RA da 0 {rload}
RB db 0 {rload}
VCM cm 0 {vcm}
* the loop sets vos so that both drains sit at the same voltage: the pair's offset
EVOS vos 0 da db 1e4
EGA ga cm vos 0 0.5
EGB gb cm vos 0 -0.5
* --- device under test: DA DB GA GB S B
XDUT da db ga gb s vdd diff_pair_p_w4_l1
* --- measures
.control
op
let os = 1000 * v(vos)
echo "offset_mv = $&os"
echo "tail_v = $&v(s)"
.endc
.end
