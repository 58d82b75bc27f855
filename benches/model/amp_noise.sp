* amp_noise.sp    Input-referred noise of the sense amplifier

.include "@header@"
* KLU has no noise analysis, so this deck alone goes back to Sparse 1.3.
.option sparse
.include "@netlist@"
.include spice/dout_latch.spice

* ==============================================================================
* Supplies and bias
* ==============================================================================
vvddp  vddp 0 {vdd}
vlow   low  0 0
iibias vddp ibias 10u
@bias@
* a start on VCAS and IBIAS spares the operating point gmin stepping
.nodeset v(vcas)=0.6 v(ibias)=0.7

* ==============================================================================
* Amplifier in its integration phase
* ==============================================================================
* SAE is high and both inputs sit at the sampled reference level, so the pair
* conducts. The outputs are held near their reset level, as before the latch
* regenerates, through resistors that turn the output current into the noise
* output. The resistors are noiseless, so only the amplifier's own noise is
* counted.
vsae   sae  0 {vdd}
vrbl   rbl  0 dc @level@ ac 1
vrefn  refn 0 dc @level@
rhold_hi vddp hi_n @hold@ noisy=0
rhold_lo vddp lo_n @hold@ noisy=0
xamp   hi_n lo_n rbl refn sae vcas vddp 0 sense_amp
xlat   q qb hi_n lo_n vddp 0 dout_latch

* ==============================================================================
* Noise
* ==============================================================================
.control
set num_threads=1
op
let balance = v(hi_n) - v(lo_n)
let drop = v(vddp) - v(hi_n)
echo "amp_state $&balance $&drop"
destroy all
noise v(hi_n, lo_n) vrbl dec @per_decade@ @low@ @high@
setplot noise1
let points = length(frequency)
let k = 0
while k < points
  let f = frequency[k]
  let density = inoise_spectrum[k]
  echo "noise_point $&f $&density"
  let k = k + 1
end
quit
.endc
.end
