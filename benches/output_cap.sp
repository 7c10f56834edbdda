output_cap small-signal capacitance
.include ../circuits/output_cap.spice

.param frequency=1e6

vlow low 0 dc 0.60 ac 1
vhigh high 0 dc 0.75 ac 1
xlow low 0 output_cap
xhigh high 0 output_cap

.ac lin 1 {frequency} {frequency}

.control
run
let cout_060_nf = 1e9 * abs(imag(i(vlow))) / (2 * pi * frequency)
let cout_075_nf = 1e9 * abs(imag(i(vhigh))) / (2 * pi * frequency)
echo "cout_060_nf = $&cout_060_nf"
echo "cout_075_nf = $&cout_075_nf"
.endc
.end
