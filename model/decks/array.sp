* array : replica against pass / 250 at the limit's drain voltages
.include header.spice
.include cells.spice
.include values.spice

VIN   vin  0 {vdd}
RVINP vin vinp {rvinp}
VGATE gate 0 {vdd - 1.7}
XPASS vinp gate vpass vrep vpass pass_array

* pass drain on the shorted output, replica drain at the matching floor
VPASS vpass 0 {vpass}
VREP  vrep  0 {vrdrain}

.control
save v(gate) i(vpass) i(vrep)
let from = @vin[dc] - 2.8
let to = @vin[dc] - 1.2
dc vgate $&from $&to 0.01
wrdata array.txt i(vrep) i(vpass)
.endc
.end
