.. ==============================================================================
.. bitline_model.rst    Read bitline model and SAE window
.. ==============================================================================

=============
Bitline model
=============

1. Design
=========

The bitline model (scripts/bitline_model.py) integrates the read bitline of
one column from block curves measured at one corner, and works the read
figures in time. The SAE delay is one circuit shared by the macro, so the
read is judged as a window between SAE and the time at which the
discharging RBL reaches REFN less the offset allowance. The model takes one
block table per corner and prints its figures as ``name = value`` lines.

::

   python3 scripts/bitline_model.py TABLE.json [TABLE2.json ...]

A table that is missing a key or holds a bad value stops the command with a
one-line error and a non-zero exit, and no figure of any table is printed.

2. Block table
==============

The block table is a JSON object in SI units. Its keys are listed in the
following table.

====================  ======  ==========================================================
Key                   Unit    Content
====================  ======  ==========================================================
corner                        Corner name
vddp                  V       RBL precharge level
refn                  V       REFN after sampling
kick                  V       Residual differential kick at SAE, not negative
v                     V       Bitline voltage grid, strictly ascending, covering 0 to vddp
i_cell                A       Selected cell storing the discharging value, wordline high
i_held                A       Selected cell storing the held value, wordline high
i_leak                A       One unselected cell in its worst leaking state
n_leak                        Unselected cells on the bitline (15)
c_rbl, c_refn         F       RBL and REFN capacitance at v, positive
refn_droop            V       REFN's fall below refn while the discharging RBL is at v,
                              from the transistor transient between the wordline and SAE
v_wl                  V       Read wordline grid, strictly ascending, covering 0 to vddp
wl_drive                      Read current of the discharging cell at v_wl with RBL at
                              refn, relative to its value with the wordline at vddp
i_cell_sigma_rel              Relative sigma of one cell's read current
t_wl_rise             s       Wordline rise, 10 to 90 %
t_clk_wl              s       CLK 50 % to wordline 50 %
t_wl_sae              s       Wordline 50 % to SAE 50 %, nominal
t_wl_sae_sigma        s       Sigma of t_wl_sae between macros
t_clk_sae_sigma       s       Sigma of CLK to SAE between macros
t_sae_dout            s       SAE 50 % to DOUT 50 %, nominal
offset_sigma          V       Amplifier input offset sigma
offset_source                 How the offset was obtained
noise_sigma           V       Input-referred noise, a .noise estimate
noise_source                  How the noise was obtained
transistor                    t_wl_sae, rbl_fall_at_sae, rbl_held_at_sae and refn_at_sae
                              from one transient of the extracted column
====================  ======  ==========================================================

The curves (v, i_cell, i_held, i_leak, c_rbl, c_refn, refn_droop) must have equal
lengths and at least 5 points, and are interpolated linearly in V. The
currents flow out of RBL. i_cell must not be negative. v_wl and wl_drive
have a length of their own, also at least 5 points, and wl_drive is
interpolated linearly in the wordline voltage. Every wl_drive value must lie
between 0 and 1.05, and its value at vddp must be 1 within 0.02.

3. Bitline equations
====================

Time starts at the wordline's 50 % point. The wordline is taken as a linear
ramp from 0 to vddp whose 10 to 90 % time is t_wl_rise, so the whole ramp
lasts 1.25 t_wl_rise and runs from t_0 = -0.625 t_wl_rise to
+0.625 t_wl_rise.

.. math::

   V_{WL}(t) = vddp\,\min\left(1, \max\left(0, \frac{t}{1.25\,t_{wl\_rise}} + \frac{1}{2}\right)\right)

The read access device conducts only once the wordline is above its
threshold, so the cell current does not follow the wordline linearly. It is
scaled by the measured drive

.. math::

   g(t) = wl\_drive(V_{WL}(t))

and RBL starts at vddp at t_0. The discharging and held bitlines follow

.. math::

   C_{RBL}(V)\,\frac{dV_{fall}}{dt} = -s\,g(t)\,I_{cell}(V_{fall}) - n_{leak}\,I_{leak}(V_{fall})

   C_{RBL}(V)\,\frac{dV_{held}}{dt} = -g(t)\,I_{held}(V_{held}) - n_{leak}\,I_{leak}(V_{held})

and the charge that the selected cell has removed is carried along as

.. math::

   Q_{cell}(t) = \int_{t_0}^{t} s\,g(t')\,I_{cell}(V_{fall})\,dt'

The symbols are listed in the following table.

==========  ======  ================================================================
Symbol      Unit    Meaning
==========  ======  ================================================================
t_0         s       Start of the wordline ramp, -0.625 t_wl_rise
V_WL        V       Read wordline
g                   Wordline drive, wl_drive interpolated at V_WL
V_fall      V       RBL of a read of the discharging value
V_held      V       RBL of a read of the held value
C_RBL       F       c_rbl interpolated at the bitline voltage
I_cell      A       i_cell interpolated at V_fall
I_held      A       i_held interpolated at V_held
I_leak      A       i_leak interpolated at the bitline voltage
n_leak              Unselected cells on the bitline
s                   Current scale of the selected cell, 1 nominal
Q_cell      C       Charge removed by the selected cell
==========  ======  ================================================================

The product of I_cell(V) and g is an approximation. The drive is measured
with RBL held at refn only, while the bitline moves from vddp to near 0
during a read, and the held cell is given the drive of the discharging
one.

The equations are integrated with solve_ivp (RK45, rtol 1e-8), in steps of
at most t_wl_rise/50 across the ramp, so that no step spans a corner of
g(t).

REFN floats on c_refn after sampling, and the amplifier's input pair drags
it down as the bitline of its own column falls (about 44 mV by SAE at ss).
The model takes that fall as a curve of the bitline level, D(V) =
refn_droop, read from the column transient, so REFN of the discharging read
is

.. math::

   V_{REFN}(V) = refn - D(V)

The curve comes from the same transient as the swing comparison, but the
comparison reads RBL only, so it stays a check of the bitline equation.
refn_drop_mv reports how far the transistor REFN sat below refn at SAE.

4. Figures at SAE
=================

The bitline figures are taken at t_wl_sae.

.. math::

   swing\_fall = vddp - V_{fall}, \quad rbl\_diff = V_{held} - V_{fall}

   margin\_fall = V_{REFN}(V_{fall}) - kick - V_{fall}, \quad margin\_held = V_{held} - V_{REFN}(V_{held}) - kick

The swing error against the transistors is taken at the transistor's own
t_wl_sae, as the larger of the relative errors of the swing
(vddp - rbl_fall_at_sae) and of the RBL difference
(rbl_held_at_sae - rbl_fall_at_sae).

The model bench was run at the five corners with the extracted column. The
swing error with the measured drive, and with the drive taken as
proportional to the wordline (the model's earlier form, worked on the same
block tables), is given in the following table.

======  ===================  ================
Corner  Measured drive (%)   Linear drive (%)
======  ===================  ================
tt      0.25                 0.31
ss      1.99                 7.36
ff      3.08                 3.08
sf      0.24                 0.27
fs      0.94                 5.45
======  ===================  ================

With the linear drive the model's RBL ran about 100 mV below the
transistors' at 0.2 ns after the wordline's 50 % point at ss. With the
measured drive the two lie within 17 mV of each other at every saved time
step up to SAE at ss and fs. At ff the discharging swing agrees, and the
error is that of the RBL difference, because the transistor's held RBL sits
about 60 mV below vddp at SAE, which neither the held cell's current nor
the leakage in the block table accounts for.

5. Early edge and spread
========================

The early edge t_early is the time at which V_fall crosses V_REFN(V_fall) -
kick. The kick is the deterministic part of the amplifier's input error and
is the offset allowance, while the random parts enter the spread. S is the
rate at which REFN - V_fall opens at t_early, -(1 + dD/dV) dV_fall/dt,
because REFN follows the bitline down. Each random part is turned into time at its own
level, as listed in the following table.

======  ================  ==================================================================
Term    Drawn once per    Sigma in time
======  ================  ==================================================================
macro   macro             sigma_m = t_wl_sae_sigma
cell    cell              sigma_c = i_cell_sigma_rel Q_cell(t_early) (1 + dD/dV) / (C_RBL S)
column  column            sigma_o = offset_sigma / S
read    read              sigma_n = noise_sigma / S
======  ================  ==================================================================

The early edge in sigma is

.. math::

   window\_sigma = \frac{t_{wl\_sae} - t_{early}}{\sqrt{\sigma_m^2 + \sigma_c^2 + \sigma_o^2 + \sigma_n^2}}

The cell term is the first-order change of the crossing time with the cell
current. Re-integrating at s = 1 - i_cell_sigma_rel gives a few percent
more, because the crossing time goes roughly as 1/s.

6. Error rate and macro share
=============================

The read error rate is that of one bit read over macros, columns and cells.
It is the worse of the two stored values. A discharging bit misreads with
the Gaussian tail Q(window_sigma). A held bit misreads when margin_held is
overcome by offset, noise and the held bitline's slope S_held at SAE times
the macro timing spread,

.. math::

   P_{held} = Q\left(\frac{margin\_held}{\sqrt{offset\_sigma^2 + noise\_sigma^2 + (S_{held}\,\sigma_m)^2}}\right)

with Q taken from scipy.stats.norm.sf, which stays exact to about 1e-300.

The macro share is the share of macros that hold at least one cell that
misreads, with 16 columns of 16 cells. Each stored value is written as a
margin m with a macro, a column and a cell sigma (alpha, beta, gamma), and a
cell misreads when its margin with its draws is below zero. For the
discharging value m = t_wl_sae - t_early, alpha = sigma_m, beta = sigma_o and
gamma is the root sum square of sigma_c and sigma_n. For the held value
m = margin_held, alpha = S_held sigma_m, beta = offset_sigma and
gamma = noise_sigma. Note that the noise is drawn once per read but is
counted here as if it were drawn once per cell. With

.. math::

   p_{cell}(z_m, z_o) = Q\left(\frac{m - \alpha z_m - \beta z_o}{\gamma}\right)

the share is

.. math::

   P = \int \varphi(z_m)\left[1 - \left(\int \varphi(z_o)\,(1 - p_{cell})^{16}\,dz_o\right)^{16}\right] dz_m

and macro_fail_share is the worse of the two stored values. A term that is
zero is taken in closed form, so with only the macro term the share equals
the bit error rate, and with only the cell term it is 256 times the bit
error rate for small rates. The inner integral is summed over whichever of
the column draw and the largest of the 16 cell draws is the smoother, which
keeps a plain trapezoid sum accurate. The outer integral uses adaptive
quadrature (relative tolerance 1e-9) with breakpoints where the macro draw
turns a passing macro into a failing one. The complements are formed with
expm1 and log1p, so shares from 1e-15 to 1 keep their relative precision.

7. Access time
==============

The access time is the sum of the nominal delays, and its 3 sigma value
adds three times the spread of CLK to SAE between macros.

.. math::

   access = t_{clk\_wl} + t_{wl\_sae} + t_{sae\_dout}, \quad access\_3sigma = access + 3\,t_{clk\_sae\_sigma}

8. Column samples
=================

The spread of the column's mismatch samples, each a new macro, is predicted
from 20000 draws of the macro timing and the cell current
(numpy default_rng(1)). The discharging waveform is integrated at 11 current
scales over 1 +- 5 i_cell_sigma_rel and interpolated linearly between them.
The mean and sigma of the discharging margin and of t_wl_sae are printed.
predict_sample(table, t_wl_sae) gives the discharging margin of one sample
from its own measured wordline to SAE time, so an early sample can be
reproduced.

accept(pred_mean, pred_sigma, samples) sets the samples beside the
prediction with two-sided 95 % intervals. The sample mean must lie within
pred_mean +- t(0.975, n-1) pred_sigma / sqrt(n), and the sample sigma
within pred_sigma sqrt(chi2(0.025, n-1) / (n-1)) to
pred_sigma sqrt(chi2(0.975, n-1) / (n-1)), which is 0.78 to 1.22 times
pred_sigma for 40 samples. Fewer than 3 samples are refused.

The model was set against the 40 column samples of each set of `make yield`
on the circuits of commit 2c10e00 (extracted column), with model runs of
commit e8ac05f at the same corners (scripts/model_check.py). The
discharging margin is compared as the column bench prints it, with the
kick left in. The results are listed below.

============  ==========  =========================  ===========  =====================  =======
Set           Model mean  Interval of the mean, mV   Mean, mV     Interval of sigma, mV  Sigma
============  ==========  =========================  ===========  =====================  =======
ss, 0 C       1066.4      1027.5 to 1105.3           1032.5       94.7 to 148.4          131.8
fs, 85 C      979.7       942.2 to 1017.2            936.5        91.3 to 143.1          128.3
ss, 85 C      875.7       839.6 to 911.9             831.8        88.1 to 138.1          118.8
============  ==========  =========================  ===========  =====================  =======

The sigma lies inside its interval in all three sets and the mean at ss,
while at fs and at ss and 85 C the model's mean sits 43 and 44 mV above the
samples', outside its interval by 6 and 8 mV. The wordline to SAE time is
inside both intervals at ss and fs, and its mean at ss and 85 C (1.134 ns)
falls 1 ps short of the interval's lower end (1.135 ns). Three changes were
tried on the way:

- The wordline drive measured against the wordline voltage (section 3) took
  the swing error at ss from 7.4 to 2.0 % and the model's mean at ss from
  1168 to 1100 mV.
- REFN following its bitline down (section 3) took it to 1066 mV, inside
  the interval at ss.
- The mean shift of the delay under mismatch was measured by running the
  twelve delay copies once more with mismatch off at ss and 85 C. The
  copies' mean moved 33 +- 21 ps later, against 25 +- 11 ps earlier in the
  samples' wordline to SAE time, so it does not explain the samples' lower
  margin and was not put into the model.

What is left is mostly a lower mean of the samples than of the nominal
transient at the same wordline to SAE time (24 mV at fs, from a straight
fit of margin against timing over the samples). Its source has not been
found. The shortfall is small against the window, whose early edge stands
more than 10 sigma from SAE at every corner, and the model's acceptance at
fs and at ss and 85 C stays open on the pending list.

9. Printed figures
==================

The command prints the figures below, in this order. Their values at each
corner are given in the datasheet.

=====================  ======  ====================================================
Figure                 Unit    Content
=====================  ======  ====================================================
swing_fall_mv          mV      Discharging swing at SAE
rbl_diff_mv            mV      Held less discharging RBL at SAE
margin_fall_mv         mV      Discharging RBL below REFN - kick at SAE
margin_held_mv         mV      Held RBL above REFN + kick at SAE
t_early_ns             ns      Early edge from the wordline's 50 % point
slope_v_per_ns         V/ns    Opening rate S of REFN - RBL at the early edge
sigma_macro_ns         ns      Macro term
sigma_cell_ns          ns      Cell term
sigma_column_ns        ns      Column term
sigma_read_ns          ns      Read term
window_sigma                   SAE after the early edge, in sigma
held_margin_sigma              Held margin, in sigma
read_error_rate                One bit read
macro_fail_share               Share of macros with a misreading cell
access_ns              ns      Nominal access time
access_3sigma_ns       ns      Access time at 3 sigma between macros
swing_error_pct        %       Model against the transistor column
refn_drop_mv           mV      refn less the transistor REFN at SAE
fall_margin_mean_mv    mV      Predicted mean of the sample discharging margin
fall_margin_sigma_mv   mV      Predicted sigma of the sample discharging margin
wl_sae_mean_ns         ns      Predicted mean of the sample t_wl_sae
wl_sae_sigma_ns        ns      Predicted sigma of the sample t_wl_sae
=====================  ======  ====================================================

worst(figures_by_corner, name, sense) returns the corner and value at which
a figure is largest ('max') or least ('min'), and settles a tie by corner
name.

10. Estimates and neglected effects
===================================

The noise is a .noise estimate of the amplifier's input-referred noise,
because ngspice devices are silent in transient and the latch is clocked.
The following effects are neglected:

- the leakage of RBL before the wordline starts to rise, and any change of
  REFN's fall with the mismatch samples
- the shape of the real wordline, which is taken as a linear ramp, so its
  overshoot and settling after the 90 % point are not modelled
- the dependence of the wordline drive on RBL, which is measured at refn
- mismatch of the held cell and of the unselected cells
- the beta mismatch of the amplifier, which the PDK does not model
- the latch's integration after SAE, which can save an early read but is
  not counted

11. Tests
=========

tests/test_bitline_model.py checks the model without ngspice: the ramp of
a constant current on a constant capacitance under a linear and a full
drive, the delay of a step in the drive, the Gaussian tail of known
spreads, the level of each spread term, the macro share against 20000 drawn
macros, the confidence intervals, the worst corner in both orders, and the
refusal of bad tables. The table in tests/cases/bitline_model/good.json is
synthetic and shaped like the slow corner, not measured. The model has been
run on the block tables of the model bench at the five corners, and has not
yet been compared with the column's mismatch samples.
