.. ----------------------------------------------------------------------------
.. model.rst  behavioural model of the channel, equations and parameters
.. ----------------------------------------------------------------------------

=============
Channel model
=============

1. Design
=========

The channel model in ``model/`` gives the CDS output, nonlinearity, input noise, memory and
supply coupling of the channel from a handful of block parameters. Each quantity is one
function of ``model/equations.py``, written as its equation with numpy and scipy. The
parameters are measured at one corner by the command bench ``model`` (``measure/model_bench.py``),
which runs its own block decks through the corner's header and netlist, writes the parameter
file ``model_parameters.json`` into its run folder, reads it back and prints the model's figures.
The same bench simulates one transistor frame of the whole channel, 1 pC on set A at 2 pF with
the extracted readout core, and prints ``model.agreement_pct``, the model's CDS output against
that frame in percent. The specification's row "Model against transistors" holds it within
1 %. The bench also runs the noise bench's own deck at the corner, and the ripple bench runs the
model's path deck, so that the model's departure from Q / Cf, its noise and its supply coupling
are each judged against a transistor figure of the same run (section 5). No result is shared
with another bench or kept between runs.

2. Equations
============

The model's equations are given in the following table. Q is the input charge, Cf the feedback
capacitance, Csum every other capacitance on the summing node, beta = Cf / (Cf + Csum), A(V) the
amplifier's open-loop gain at output level V, Cs the sample cap, Cin(V) the follower's input
capacitance, Cbus the bus line's load and T the CDS interval.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Quantity
     - Equation
     - Function
   * - Integrator step
     - Q = Cf dV + (Cf + Csum) g, with g the integral of dV / A(V) over the step. For a
       constant A this is dV = Q / Cf x (1 - 1 / (A beta)).
     - ``integrator_step``, ``charge_gain``
   * - Acquisition switch injection
     - Vc + dVinj(Vc), with dVinj the step that the opening T-gate leaves on a cap tracking Vc
     - ``injection_step``
   * - Sharing with the follower input
     - Cs (Vc - V') = integral of Cin(v) dv from VPRE to V'
     - ``shared_level``
   * - Bus after the cap joins it
     - V' + (Vos(V') + residue) x Cbus / (Cs + Cin + Cbus)
     - ``bus_level``, ``bus_share``
   * - CDS output
     - read(VREF + dV) - read(VREF), each read through its own follower offset
     - ``cds_output``
   * - Nonlinearity
     - worst deviation from the least-squares line over 0 to 3 pC, in % of the line's full scale
     - ``nonlinearity``
   * - Amplifier noise
     - en(f) = ew sqrt(1 + (fc / f)^alpha)
     - ``amplifier_density``
   * - Tracking transfer
     - one pole at (R + Ro) Cs, with Ro = 1 / (beta gm)
     - ``tracking_transfer``
   * - Noise at the tracked cap
     - [en / beta, sqrt(4kTR), sqrt(4kT Rline) Cline / Cf] x abs(H(f))
     - ``tracked_densities``
   * - CDS weighting
     - integral of v(f)^2 x 4 sin^2(pi f T) df
     - ``cds_variance``
   * - Readout kT/C
     - 2kT / (Cs + Cbus) for the two bus connections
     - ``readout_variance``
   * - Input noise
     - square root of the summed variances, over the charge gain, in electrons
     - ``noise_electrons``
   * - Memory
     - precharge residue difference x Cbus / (Cs + Cbus)
     - ``memory_error``
   * - Supply coupling
     - 2 x sum over odd k of 4a / (pi k) x abs(H(k f0)), for a square of amplitude a
     - ``ripple_shift``

The nonlinearity comes from the change of A over the output range, the step that each
acquisition switch leaves on its cap, the change of Cin with level and the follower's offset
against level, whose step at the crossover of its input pairs is carried by the offset table.
Near VREF only the NMOS half of a T-gate conducts and near 2.5 V only the PMOS half, so the
injection step bends with level. Its straight part adds about 0.037 % to the model's gain at
typical. The line resistance term is the data line's 1 kOhm series
resistance, which drives the 30 pF line into the summing node like a charge source.

3. Parameters
=============

The parameters and the decks that measure them are given in the following table. Every deck
uses the channel's own cells at the corner, with the bias generator and the follower sinks of
the channel.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Deck and condition
     - Typical value
   * - A(V), 13 levels from 0.75 to 2.52 V
     - ``amplifier``: one amplifier in open loop, closed at DC by a 1 PH choke, 1 Hz
     - 91.5 to 100.4 dB
   * - Amplifier input capacitance and gm
     - ``summing``: output at 0.8 V, 100 kHz and 10 kHz
     - 1.206 pF, 2.764 mS
   * - ew, fc, alpha
     - ``noise``: input-referred spectrum, output at 0.8 V, fitted from 100 Hz to 3 MHz
     - 4.15 nV/rtHz, 35.4 kHz, 1.11
   * - Vos(V) and Cin(V), 13 levels
     - ``follower``: one follower precharging its 5 pF line, swept by its input
     - -67.7 to 12.4 uV, 11.6 to 20.8 fF
   * - Cf at codes 1 and 15
     - ``passive``: bank driven at 100 kHz from 1.3 V
     - 133.1 fF, 2.0002 pF
   * - Cs and the core's own bus load
     - ``passive``: the A after cap and BUSP of the extracted core
     - 10.342 pF, 70.6 fF
   * - Filter resistance at BW 0 and 3
     - ``passive``: 0.2 uA through the string
     - 25.5 kOhm, 199.9 kOhm
   * - Precharge residue at 0.8 and 2.3 V
     - ``residue``: one follower per target through its buffer and shifter, 170 ns after it joins
       a bus left at 0.8 or 2.3 V
     - -0.15 and 1.69 uV
   * - dVinj(V), 7 levels from 0.75 to 2.52 V
     - ``injection``: the A before cap tracking a source through the filter at BW 0, opened by the
       channel's buffer and shifter, one instance swept in level, step 0.5 us after the opening
     - -0.06 to 2.16 mV
   * - Supply transfer at 10, 30, 50 and 70 MHz
     - ``path``: integrator at 133 fF, BW 0, A after cap tracking, AC on AVDD or VSS
     - AVDD 0.028 to 0.020, VSS 0.067 to 0.022

The amplifier and follower curves are each swept on one instance, so a mismatch sample gives one
device's curve. Bench conditions that are not circuit parameters (the 30 pF line and its 1 kOhm,
the 1 pF pixel source, the 1.5 pF test cap and the 5 pF bus load) are constants of the bench.

4. Figures
==========

The model's figures at each corner are given in the following table, from the runs
``signoff sim signoff/channel.toml model --corner typical`` and ``--corner slow_cold,fast_hot -j 1``
at commit 4cd5670. The transistor frame is the chain bench's first frame, 1 pC on
set A at 2 pF, and the noise bench's deck runs in the same command.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Transistor frame, CDS output (V)
     - 0.49869
     - 0.45371
     - 0.55359
   * - Model, CDS output (V)
     - 0.49942
     - 0.45428
     - 0.55444
   * - Agreement (%)
     - 0.147
     - 0.127
     - 0.154
   * - Departure from Q / Cf, model and frame (%)
     - -0.106 and -0.253
     - -0.107 and -0.234
     - -0.109 and -0.263
   * - Nonlinearity, no mismatch (% FS)
     - 0.0101
     - 0.0101
     - 0.0119
   * - Input noise at 133 fF, BW 3, 20 us, model and noise deck (e rms)
     - 617.6 and 618.2
     - 570.5 and 572.9
     - 714.9 and 703.9
   * - Memory at 0.8 and 2.3 V (uV)
     - -0.05 and 0.56
     - -0.02 and -16.2
     - 0.01 and -0.02
   * - Supply coupling, AVDD and VSS (mV)
     - 0.86 and 1.03
     - 0.77 and 0.82
     - 0.97 and 1.32
   * - ngspice time of the bench (s)
     - 68.5
     - 69.1
     - 61.1
   * - CPU of the command, Python included (s)
     - 79.3
     - 145.2 for both corners
     -

The transistor frame takes 33 to 39 s of each run, the injection deck 10 to 14 s, the noise
bench's deck 2 to 3 s and the other block decks 11 to 14 s.

The model's nonlinearity stays near 0.01 % FS with the injection step, against 0.0239 % FS from
the linearity bench at typical (``make datasheet-plots`` at commit 16646cc). The step's bow over
0.8 to 2.3 V is partly taken up by the least-squares line, and the rest of the difference is not
accounted for. The model leaves out the reset pedestal that the VSS ripple leaves on the 30 pF
line, so its supply figure is the direct coupling to the tracked cap during acquisition alone.

5. Rows against the benches
===========================

Three rows of the project's own judge the model against transistor figures of the same run. The
model bench runs the noise bench's deck (``bench/noise.sp``) through the corner's header and
netlist beside its frame, and the ripple bench runs the model's path deck beside its rippled
runs. The rows are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 30 14 32

   * - Row
     - Figure
     - Limit
     - Compares
   * - ``model_departure``
     - ``model.departure_error_pct``
     - -0.2 to 0.2 %
     - (model - Q / Cf) less (frame - Q / Cf), in % of Q / Cf, 1 pC at 2 pF, Cf from the
       ``passive`` deck
   * - ``model_noise``
     - ``model.noise_against_bench_pct``
     - -5 to 5 %
     - model noise against the noise deck's, 133 fF, BW 3, 20 us
   * - ``model_supply_coupling``
     - ``ripple.model_to_bench``
     - 0.5 to 2
     - the model's sampled-square coupling over the bench's worst shift, AVDD and VSS

DVDD has no term in the model, so its shifts are judged by the specification's row alone. The
figures and the runs that show each row failing with one model term scaled by 3 are in the
document "Readout channel notes", section 7.

The model bench also takes ``--linearity FILE``, the log or post output of a linearity bench run
at the same corner, and then prints that bench's nonlinearity beside the model's. CI gives no
such file, since the linearity bench is another bench, and the note then says so.

6. Records
==========

`make records` runs the block decks at 20 mismatch samples at typical and draws 2,000-frame
noise and linearity records from their spread, with a fixed seed. The records, their command,
their commit and their failures are given in the document "Model records". The noise record of
commit c257799 read 610.6 e rms (592.2 to 630.1 e at 95 %) against the model's 616.2 e.

The linearity record draws the follower's crossover offset step from the samples, which the
nominal corners do not show. Between 0.75 and 2.52 V the follower's offset moved by 11.3 mV rms
over the 20 samples and by 29.0 mV at most. After the bus share of one third, two samples alone
gave a model nonlinearity of 0.148 and 0.163 % FS in the records of commit fc9c7a8. Each drawn
channel now also carries the acquisition switches' injection step against level, drawn from the
samples' injection decks. With it the worst of 100 drawn channels read 0.1796 % FS with noise
(records of commit c257799), against 0.1718 % FS without it, and the 0.2 % limit. No transistor
run with mismatch has checked this figure yet. The nominal model's nonlinearity at typical is
0.0101 % FS, against 0.0089 % FS in the model's first figures (model of commit 9e3ab7c).

7. Planted fault
================

The fault ``tests/faults/feedback_unit_width.patch`` draws the 1067 fF unit of the feedback bank
25.62 um square instead of 26.62 um, so the 2 pF code falls to 1.9217 pF. At typical the chain
bench then read 0.51905 V, outside the 0.485 to 0.515 V window of the row "Whole channel, CDS
output for 1 pC at 2 pF", and the model bench read the same bank, gave 0.51963 V and agreed within
0.11 %. The agreement row itself was shown once to fail: a frame driven with 1.02 pC against the
model's 1 pC read -1.85 %.
