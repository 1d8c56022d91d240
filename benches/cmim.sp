cmim tile capacitance bench

* PLUS is driven and MINUS is held at 0 V by the source whose current is read, so capacitance
* from either plate to the substrate stays out of the figure; DUM, the dummies and frame, is grounded
* as the level above grounds it
xsmall plus_s minus_s 0 cmim_s
vplus_s plus_s 0 dc 0 ac 1
vminus_s minus_s 0 0

xlarge plus_l minus_l 0 cmim_l
vplus_l plus_l 0 dc 0 ac 1
vminus_l minus_l 0 0

.control
* 1 MHz keeps the kit's 55 mohm series term out of the reading
let frequency = 1e6
* drawn nominal: active units x 20 um x 20 um x 1.5 fF/um2, 2 x 2 and 4 x 4 units
let nominal_s = 4 * 20 * 20 * 1.5e-15
let nominal_l = 16 * 20 * 20 * 1.5e-15
ac lin 1 $&frequency $&frequency
let c_s = imag(i(vminus_s)) / (2 * pi * frequency)
let c_l = imag(i(vminus_l)) / (2 * pi * frequency)
let c_error_s = 100 * (c_s / nominal_s - 1)
let c_error_l = 100 * (c_l / nominal_l - 1)
print c_s c_l
print c_error_s c_error_l
.endc
.end
