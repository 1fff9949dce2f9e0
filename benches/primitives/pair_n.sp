* pair_n: input offset of diff_pair_n_w2_l0p5 with ideal loads, found by a high-gain loop
* --- parameters
.param itail=20u vcm=0.9 rload=20k
* --- sources and loads
VDD vdd 0 {vdd}
ITAIL s 0 {itail}
RA vdd da {rload}
RB vdd db {rload}
VCM cm 0 {vcm}
* the loop sets vos so that both drains sit at the same voltage: the pair's offset
EVOS vos 0 da db 1e4
EGA ga cm vos 0 0.5
EGB gb cm vos 0 -0.5
* --- device under test: DA DB GA GB S B
XDUT da db ga gb s 0 diff_pair_n_w2_l0p5
* --- measures
.control
op
let os = 1000 * v(vos)
echo "offset_mv = $&os"
echo "tail_v = $&v(s)"
.endc
.end
