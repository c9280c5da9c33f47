* SOURCE AND LOAD
vsrc nsrc 0 dc 0 ac 1
rsrc nsrc RF_IN 50
rload RF_OUT 0 50 noisy=0

.control
* The noise figure is referred to 290 K, so the source resistor is moved there.
* Its temperature reads true only once the circuit is set up by an operating point.
op
let circuit_temp = @rsrc[temp]
alter rsrc dtemp = 16.85 - circuit_temp

noise v(RF_OUT) vsrc lin 31 1.8e9 2.1e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
