Baftrip model block: capacitance of one cap_cmim unit at the corner
.include model.inputs

vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w={unit_w} l={unit_l}

.control
ac lin 1 1meg 1meg
let cunit = -imag(i(vunit))/(2*pi*1e6)
echo result cunit $&cunit
.endc
.end
