* the whole amplifier, S21 at 2.44 GHz

.include ../fixture.inc
vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vpd pd_drive 0 0
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 3 2.43g 2.45g
let frequency_mid = real(frequency[1])
let s21_re = real(s_2_1[1])
let s21_im = imag(s_2_1[1])
print frequency_mid s21_re s21_im
.endc
