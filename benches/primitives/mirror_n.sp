* mirror_n: output-to-reference ratio of cascode_mirror_n_1to4, OUT held at VDD/2
* --- options
.option savecurrents=0
* --- parameters
.param iref=10u vshift=0.35
* --- sources
VDD vdd 0 {vdd}
IREF vdd iin {iref}
VIN iin in 0
* the cascode gate follows IN, so the mirror keeps about 0.35 V across it at every corner
BVC vc 0 V = v(in) + {vshift}
VOUT out 0 {vdd/2}
* --- device under test: IN OUT VC S B
XDUT in out vc 0 0 cascode_mirror_n_1to4
* --- measures
.control
op
let iout = -i(vout)
let err = 100 * abs(iout / (4 * i(vin)) - 1)
echo "ratio_err_pct = $&err"
echo "vin_v = $&v(in)"
.endc
.end
