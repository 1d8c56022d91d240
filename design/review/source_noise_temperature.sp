noise of a 50 ohm source against the circuit temperature
vin in 0 dc 0 ac 1
rsource in out 50
rload out 0 50

* 4kTR of the two resistors in parallel, at 27 C and at 85 C
.control
noise v(out) vin dec 1 5e9 5e9
setplot noise1
print onoise_spectrum
option temp = 85
noise v(out) vin dec 1 5e9 5e9
setplot noise3
print onoise_spectrum
.endc
.end
