* noise : output noise of the whole regulator at 30 mA
* ============================================================================
* model/noise.py fills the fields between @ signs and runs this deck in batch mode in
* its work folder. VIN is the corner's vdd, I_REXT 20 uA (R_EXT 62.5 kOhm),
* 30 mA into an ideal current sink (noiseless), 1 uF with 20 mOhm on VOUT.
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"

* The noise input source needs an AC value; it only names the input of the
* input-referred figure, which is not used.
VIN   vin  0 dc {vdd} ac 1

* The reference (1.25 V) and IBIAS come from outside the IP. Their source
* impedances are kept for the operating point but made noiseless (noisy=0),
* so that the figure is the regulator's own noise.
VREFS vrefs 0 {vref}
RREF  vrefs vref 10k noisy=0
IBS   0 ibias {ibias}
RIBS  ibias 0 100Meg noisy=0

* board parts, noisy as they are: R_EXT and the ESR
REXT  rext 0 62.5k

XDUT vin 0 vout rext vref ibias lulldolimit

CO    vesr 0 1u
RESR  vout vesr 20m
ILOAD vout 0 30m

.control
set num_threads=1
* noise in V^2/Hz, so that a negative contribution shows as such
set sqrnoise
set filetype=ascii
op
let vout_v = v(vout)
let vfb_v = v(xdut.fb)
echo "vout_v = $&vout_v"
echo "vfb_v = $&vfb_v"
* one summary per point: every device's contribution at every frequency
noise v(vout) vin dec @PPD@ @FSTART@ @FSTOP@ 1
let ngspice_total_v2 = onoise_total
echo "ngspice_total_v2 = $&ngspice_total_v2"
setplot previous
write noise_spectrum.raw
.endc
.end
