* noise_kit : each poly resistor geometry of the netlist alone, at the corner
* ============================================================================
* model/noise.py fills the fields between @ signs. For every distinct instance line
* (model and parameters) the op run gives its resistance, R = 1 V / I, and
* for every poly model one instance fed by a noiseless AC current source gives
* the model's own thermal noise, to compare with 4kTR.
* ============================================================================
.include "@HEADER@"

@INSTANCES@

.control
set num_threads=1
set sqrnoise
op
@OP_LINES@
@NOISE_LINES@
.endc
.end
