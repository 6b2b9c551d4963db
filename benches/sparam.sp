appian_pa small-signal S-parameters, 0.1 to 10 GHz, matches included

.include spice/appian_pa.spice
.include spice/pa_match_in.spice
.include spice/pa_match_out.spice
.include fixture.inc

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 0

* ports at the source side of the input match and at the load
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 991 0.1g 10g

* 10 MHz steps, so 2.44 GHz is point 234
let at = 234
if abs(frequency[at] - 2.44e9) > 1e3
  echo error: the grid misses 2.44 GHz
end

let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let delta = mag(s11*s22 - s12*s21)
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + delta^2) / (2*mag(s12*s21))

let gain_db = db(s21[at])
let s11_db = db(s11[at])
let s22_db = db(s22[at])
let k_min = vecmin(rollett)
let delta_max = vecmax(delta)
print gain_db s11_db s22_db k_min delta_max
.endc
