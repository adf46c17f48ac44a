Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan (R1 to R10). A second reading of the plan and the specification raised R11 and R12. A
review of the first landed channel raised R13 to R21, and a review of the revised plan for
closing the corners and drawing the op-amp raised R22 to R26. A review of the signed-off design
raised R27 to R41, and a review of the plan beyond the specification (programmable gain,
protection, the falsifiable model and the column strip) raised R42 to R46. Each finding up to R26
was worked through and fixed, and no limit of the specification was eased to close one. Of the
later findings, those that only a drawn column strip can cover (R27 to R31, R39, R43 and R45)
are open and say so.

Severity is serious where the channel would ship broken or a row would pass on a false figure,
moderate where a figure would mislead, and minor where a term was counted wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With smp as shr or shs and a one-cycle gap, the hold took the signal 50 ns after the reset
       sample, so the ADC had no time to convert the reset sample, and a bench reading the hold at
       the switch edges still passed.
     - Serious
     - A 600 ns reset-conversion window after SHR and a 1.1 us signal-conversion window after SHS,
       set as sequencer parameters, in a 100-cycle row.
     - The sequencer testbench (pytest) checks both window lengths. The channel and offset benches
       read each sample 10 ns before its window ends.
   * - R2
     - vref's 1 kOhm and 100 nF started at 0 V, reached 0.17 V in five rows, and its drift between
       samples pulled the fitted gain 0.8 % low.
     - Serious
     - The capacitor starts charged to 0.9 V by the bench's operating point at time zero.
     - The channel bench fails unless every vref sample lies within 1 mV of the first.
   * - R3
     - Benches held in SHS had no DC path on the summing node, so the output parked near a rail and
       settling, rejection and noise were judged at a point the channel never has.
     - Serious
     - Transient benches run a real reset before SHR and SHS. The .ac and .noise benches put a
       noiseless 1 MH path across the open reset switch. Rejection comes from a transient.
     - The loop and noise benches stop with an error unless the output sits within 10 mV of vref.
       The settle, psrr, offset, power and channel benches start from a supply ramp and a reset.
   * - R4
     - At VDDA 3.6 V a full-swing shifter or inverter puts 3.6 V across hv gate oxide rated 3.3 V,
       and the shifter's weakest case (ss, -20 C, VDDA 3.6 V, VDDD 1.08 V) was in no corner.
     - Serious
     - Protected shifter outputs, and a project row for the shifter at ss_cold with VDDA at 3.6 V.
     - The channel bench prints ``oxide_v`` at every corner and the ``gate_oxide`` row holds it (R11). The
       shifter bench runs at the weakest case.
   * - R5
     - A 1 MHz ripple against whole-microsecond rows hits both samples at fixed phases, which moves
       only the fit's intercept, so the ripple could not show in the gain figure.
     - Moderate
     - A 0.95 us ripple period in the channel bench, so its edges walk 250 ns a row.
     - The channel bench prints ``inl_mv`` beside the gain. An edge lands 7.5 ns before the
       nominal signal-sampling edge of row 6. The nearest to a reset-sampling edge is 32.5 ns
       (row 2), because with samples 46 cycles apart no phase of a 0.95 us ripple hits both within
       10 ns in the five measured rows.
   * - R6
     - The sizer could not fail. An infeasible solve returned a point, the stop rule then wrote a
       netlist, and a cycling refit or a NaN looped for ever.
     - Moderate
     - Phase one with a named conflict, a check of the solver's status and worst residual, at most
       20 iterations, and a check of the operating-point file before each refit.
     - ``tests/test_sizer.py`` (infeasible specification, garbled file, refit that cannot
       converge) and ``tests/test_gp.py``.
   * - R7
     - In reset the output drives Cs into the column through the reset switch and the loop crosses
       near the unity-gain frequency. With gm6 near 94 uS the reset margin fell to about 44 deg.
     - Moderate
     - Both loops are constraints of the sizer (``pole_amplify``, ``pole_reset``), and the reset
       switch is sized below 1.5 kOhm at ss_cold.
     - The ``loop_reset`` bench at every corner.
   * - R8
     - The noise budget left out flicker, the mirror's thermal share and the source resistor.
     - Moderate
     - A noise constraint in the sizer with flicker constants refitted from ngspice at every
       iteration, gm3 at or below gm1, and a silent pixel resistor in the noise bench.
     - The ``noise`` bench at every corner, which prints its four terms.
   * - R9
     - The hold's kT/C was counted twice, once inside the .noise density at the hold and once
       added.
     - Minor
     - The density is taken at the op-amp output and 2 kT/C of the hold is added once.
     - The ``noise`` bench.
   * - R10
     - Supply rejection left out the CDS transfer of the two samples.
     - Minor
     - The output component is multiplied by 2 sin(pi f T) with T the sample spacing, 46 cycles
       (2.3 us) in the final row, which gives 1.62 at 1 MHz.
     - The ``psrr`` bench.
   * - R11
     - A longer channel was accepted as the cure for 3.6 V on a 3.3 V oxide, although length does
       not change the voltage across the oxide. The channel bench printed the largest oxide
       voltage but no row limited it.
     - Serious
     - The length alternative is gone. Every gate that could see the full VDDA in the channel
       bench's run is protected, and a project row holds the channel's largest gate-oxide voltage
       to 3.3 V.
     - The ``gate_oxide`` row on the channel bench at every corner.
   * - R12
     - No figure checked settling while the row logic switches. A transfer or row-select edge late
       in SHS would leave about 2 mV at the sample, and every row would still pass. The case
       holds: the settle bench with the transfer gate falling at cycle 86 (``transfer_cycles`` of
       29, 150 ns before SHS opens, run outside CI) left 1.08 mV at tt and 1.45 mV at ss_hot.
     - Moderate
     - The settle bench couples the row-select and transfer edges onto the column at stated
       cycles and measures against the final value of a quiet reference run. The row timing
       keeps the last 5 cycles (250 ns) of SHR and SHS free of row-logic edges.
     - The ``settle`` bench at every corner, and the ``late_row_logic`` row, whose run drops the
       transfer gate at cycle 84 and holds the signal sample within 1 mV of the quiet final
       value.
   * - R13
     - The sample switch left a pedestal of 1.6 mV (tt) to 2.2 mV (ff_hot) on the held 2.5 V
       sample and up to 0.7 mV at 0.9 V, and the settle bench's reference stopped before the
       switch opened, so no figure saw it.
     - Moderate
     - The sample switch is one finger of each type with exact half-size dummies, sized from the
       measured charge split at both levels (NMOS 1.25 um, PMOS 3.5 um).
     - The ``pedestal`` bench and row (at most 0.5 mV at 0.9 V and 2.5 V, every corner), read
       from two rows at the end of each conversion window, and the same bench at the crossings.
   * - R14
     - M7 sat 60 mV from triode at 2.5 V, 3.0 V and 85 C, and the gain fell to 66.4 dB at 2.55 V,
       because the sizer held its margins at tt only.
     - Moderate
     - The sizer writes every saturation and swing margin at every corner and at output levels
       of 0.88, 1.70 and 2.52 V. The levels widen the channel's 0.9 to 2.5 V range by 3 sigma of
       the reset level, its largest shift without mismatch and half the ripple.
     - The ``openloop`` bench (``dc_gain``) at those levels and every corner, extracted, and the
       sizer's final check, which prints M7's margin (191 mV at 2.52 V, ss_hot).
   * - R15
     - The rejection bench held SHS closed, so it missed the supply's coupling into the held
       samples, which the worst pair of samples put at 37 dB against the printed 47 dB.
     - Moderate
     - The ``psrr`` bench adds eight real rows of 5.125 us at the dark and the bright level in
       one run, so the 1 MHz ripple walks through eight phases of the row, and reports the worse
       of the 1 MHz component and the worst sampled error.
     - The ``psrr`` row at every corner, and ``tests/test_measure_psrr.py``.
   * - R16
     - The offset figure was the simulator's tolerance. A sample switch four times too wide still
       printed -0.0005 mV.
     - Moderate
     - The offset figure stays at the sign-off's tolerance with its floor measured once at a
       tenth of it (``doc/offset_floor.md``). The reset level, which mismatch does move, gets
       its own row.
     - The ``reset_level`` row (mean plus and minus 3 sigma within 10 mV over 30 samples).
   * - R17
     - With the unity-gain target moved to 34 MHz or the gain to 78 dB, the sizer cycled until
       the iteration cap, because only constants were refitted and the trust region never
       shrank.
     - Serious
     - Local exponents fitted from device copies at each operating point, a trust region that
       halves on a reversed step or a growing prediction error, and a proximal term.
     - ``tests/test_sizer.py`` converges at gbw 34 MHz and at gain 78 dB within 20 iterations.
   * - R18
     - The sizer's AC run solved its own operating point, which could fall back to a transient
       one (out at 0.016 V, M6 in triode) and be printed as ngspice's answer.
     - Serious
     - The AC and noise runs' operating points are compared with the op point that fed the
       refit, and a device below the fit's inversion floor stops the run.
     - ``tests/test_sizer.py`` (a failed AC operating point and a failed noise operating point).
   * - R19
     - A factor of 2 on the gbw, gain or slew constraint, vcm_high for vcm_low, or a sign flip in
       the (1 + lambda VDS) refit passed every sizer test.
     - Moderate
     - Every constraint at every corner is checked against values worked by hand from recorded
       operating points of the five corners.
     - ``tests/test_sizer.py``.
   * - R20
     - The sizer reported convergence while ngspice's unity-gain frequency was 6 % short, because
       gm1/Cc left out the second pole and the zero.
     - Moderate
     - The unity-gain model includes the nulling zero and both poles, and a final check compares
       ngspice with every target at every level and corner and fails where one misses.
     - The sizer's final check, run by ``make`` in CI.
   * - R21
     - The refit clamped a subthreshold overdrive, the solver accepted an unattained infimum,
       the compensation fault edited the generated netlist, the openloop worst pick had no test,
       and the sample switch's noise was counted twice.
     - Minor
     - The refit stops on a device below the floor, the solver checks stationarity, the fault
       patches the sizer's device table, the worst pick is a tested script, and the sample
       switch's noise stays in the hold's kT/C alone.
     - ``tests/test_gp.py``, ``tests/test_measure_openloop.py``, ``tests/test_measure_noise.py``,
       and the ``compensation_on_mirror`` fault in ``signoff/kc_opamp.toml``.
   * - R22
     - One Rz cannot hold Rz gm6 between 1 + CL/Cc and 1.3 times that at every corner, so the
       multi-corner program would be infeasible.
     - Serious
     - The lower bound stays at every corner, and the upper becomes a cap on the plateau above
       the zero, beta gm1 Rz at most 0.5.
     - The sizer run in CI, and the ``phase_margin`` and ``reset_phase_margin`` rows.
   * - R23
     - A trust region that falls back to no region cycles, and one halved six times fakes
       convergence.
     - Moderate
     - An infeasible region gives its least-violation point and grows one step. A run converges
       only with its last step strictly inside the region and every corner's ngspice figures
       meeting their targets.
     - ``tests/test_sizer.py`` (moved targets, refit that cannot converge).
   * - R24
     - The out trunk would cross the input pair beside the inn strap, and every fF from out to
       inn adds to Cf.
     - Moderate
     - The out trunk runs on the side of the core away from the inn strap.
     - The ``inn_out_coupling`` row in ``signoff/kc_opamp.toml`` (at most 1 fF, extracted).
   * - R25
     - Eight ripple phases as separate runs, and a microvolt offset at 30 samples, would be the
       longest runs.
     - Moderate
     - The ripple walks through consecutive rows of one run, and the offset stays at the
       sign-off's tolerance with its floor measured once.
     - The ``psrr`` and ``offset`` benches.
   * - R26
     - Eight phases fold harmonics into the 1 MHz bin, the pedestal needs two rows, 5 nm widths
       are no drawable fingers, LVS cannot read ideal capacitors, and the thermal noise factor
       was never refitted.
     - Minor
     - The component comes from the held record alone, the pedestal bench runs two rows, the
       sizer writes ng and snaps each finger to 10 nm, its netlist holds no capacitors, and the
       noise factor is refitted at each corner.
     - The ``pedestal`` and ``psrr`` benches, LVS of the drawn core, and ``tests/test_sizer.py``.
   * - R27
     - Rz is drawn as 11 rppd segments, each with its own heads, and extracts 5.5 % above the one
       body that the schematic holds, while LVS adds the lengths and matches.
     - Moderate
     - Open. The sizer is to write Rz as the segments that the layout draws, when the core is
       redrawn for the column strip.
     - Open, to be covered by LVS and the extracted rows of the drawn strip.
   * - R28
     - The NMOS mirror is neither interdigitated nor common-centroid, and it carries most of the
       reset level's mismatch, whose mean minus 3 sigma sat 1 mV inside its row.
     - Serious
     - Open. The mirror is to be drawn M3 M4 M4 M3 between dummies at the active pitch.
     - Open, to be covered by a finger-order test on the drawn strip.
   * - R29
     - The drawn core (49 by 45 um) fits no column pitch.
     - Serious
     - Open. The whole column is to be drawn as a 20 um strip.
     - Open, to be covered by the strip's own configuration.
   * - R30
     - Activ, Metal2, Metal3 and TopMetal1 densities lie far below the kit's minima for a tile.
     - Moderate
     - Open. A tile of strips with fill is to run the density rules.
     - Open, to be covered by the tile's density run.
   * - R31
     - LVS compares merged devices, so a wrong finger count or order passes.
     - Moderate
     - Open. A project test is to read the drawn fingers.
     - Open, to be covered by that test on the drawn strip.
   * - R32
     - The model's characterisation step was the ramp's last row, read at the ramp's read times,
       and its ideal gain was solved from it, so both ends of the agreement ramp matched by
       construction and loop gain, settling and slew were barely tested.
     - Serious
     - Cs/Cf is measured apart by an AC run of the network at each setting. The step is 15/16 of
       full scale and the pedestals are read at cycles that the ramp never uses. The model bench
       also reads the output early in SHS, while it still moves.
     - The ``model_cds_error`` row at every corner and the ``loop_gain_power_ratio`` fault. The
       ``model_early_read`` row misses since the op-amp was resized and stands open in
       signoff/pending.
   * - R33
     - The sequencer testbench took its CDS allowance from the parameter file that it checks, so
       a wrong gain or pedestal passed.
     - Moderate
     - The allowance comes from the specification's limits: 2 % of the setting's gain times the
       step, the pedestal row twice and the settling band.
     - ``benches/sequencer_bench.sv`` through the ``sequencer_bench`` row, and the mutations run
       by ``tests/test_sequencer_bench.py``.
   * - R34
     - The error budget's finite-gain term had no committed script, its capacitor ratio held the
       same term, and the pedestal difference was missing.
     - Moderate
     - ``make budget`` writes the budget from every corner's parameter file, with Cs/Cf measured
       apart and the pedestal difference as its own term.
     - ``tests/test_model_budget.py`` and ``doc/budget.md``.
   * - R35
     - The model fault moved the circuit, which the model follows, so nothing tested the model.
     - Moderate
     - A second model fault slips in the characterisation alone (the open-loop gain read from dB
       as a power ratio).
     - The ``loop_gain_power_ratio`` fault, caught by ``model_cds_error``.
   * - R36
     - CI failed on a fresh machine, because requirements.txt left out matplotlib.
     - Serious
     - requirements.txt lists every package that the project imports, and ``.ci/run`` installs
       them into a fresh virtual environment.
     - ``.ci/run`` itself.
   * - R37
     - ngspice lowercases d_cosim's path, so from a folder with capitals the sequencer never
       loaded and the model bench printed 2048.5 mV instead of failing.
     - Serious
     - Every d_cosim deck names the sequencer by a lowercase path relative to its run folder,
       stops before the run if the file is missing, and stops after it unless smp rises and rst
       falls.
     - ``tests/test_sequencer.py`` runs the smoke deck from a folder with capitals and a space,
       and the same deck without its sequencer must fail.
   * - R38
     - With the bias absent at 3.6 V, out falls towards ground and the off reset PMOS reads 3.42 V.
     - Serious
     - kc_standby_clamp (see R42).
     - The ``bias_absent_oxide`` row.
   * - R39
     - The capacitor network's estimates carry no coupling between nodes, while out to sum, out
       to hold and the reset phase to sum each move a row by a few fF.
     - Serious until drawn
     - Open. The network and switches are to be drawn and extracted in the column strip.
     - Open, to be covered by the extracted rows of the strip.
   * - R40
     - The offset row cannot see column fixed-pattern noise, because with no step one frozen
       level is sampled twice.
     - Moderate
     - A bench takes a full-scale step at each setting in one run over 30 fixed-seed mismatch
       samples.
     - The ``gain_spread_gain2``, ``gain_spread_gain4`` and ``gain_spread_gain8`` rows.
   * - R41
     - Half of the second stage's current bought no row, set by a fixed 20 V/us slew target.
     - Moderate
     - The slew target is gone; the sizer holds settling of the whole step at gain 8 inside a
       1 us design target, stability at gain 2 and noise at every setting, and prints the current
       of a column. It came down from 75.0 to 63.7 uA at tt.
     - The sizer's final check in CI, and the ``power`` row.
   * - R42
     - Protecting the reset switch alone leaves the sample switch and the gain groups
       overstressed with the bias absent, with RST high or low.
     - Serious
     - A follower from VDDA gated by VDDD holds out above about 0.7 V, a 40 um NMOS sinks a
       little current from out, and a diode from sum to vref stops sum from floating up. Inside
       the signal range they carry picoamperes.
     - The ``bias_absent_oxide`` row, over every device of the channel, with RST high and low.
   * - R43
     - At gain 8 the idle bottom plates belong to the summing node and sit beside out in the
       array, at 0.4 % of gain per fF.
     - Serious
     - Open. out is to be shielded from the idle plates in the drawn array, with the extracted
       capacitance held to 1.5 fF.
     - Open, to be covered by the strip's capacitor-array row and its gain rows.
   * - R44
     - A transfer-gate edge that the 250 ns rule allows leaves up to 1.26 mV on the signal sample
       at gain 8.
     - Serious
     - The edge-free window before each sampling edge is stated per setting, 6 cycles at gain 8.
     - The ``late_row_logic_gain2`` and ``late_row_logic_gain8`` rows.
   * - R45
     - A full TopMetal2 light shield breaks the 70 % density limit.
     - Moderate
     - Open. Only the diffusion is to be shielded.
     - Open, to be covered by the tile's density run.
   * - R46
     - Nothing checked the sequencer's gain outputs.
     - Moderate
     - The model takes en_cf1 and en_cf2 and flags a change outside RST, and the testbench changes
       the code mid-SHS, in a row's last cycle and to 11.
     - The ``sequencer_bench`` row.
   * - R47
     - The oxide row hid its conditions, a hold charged at power-up and an in-range pixel; an
       ibias bypass to ground costs supply rejection.
     - Moderate
     - The datasheet states both conditions and puts any ibias bypass to VDDA.
     - The datasheet.
   * - Minor
     - The flow timed both Liberty corners with one SPEF; a fault patch seemed unused; the
       feedback-factor deck left the pair's gate on the driven side; phase margin was checked
       with out at vref only; vref's and ibias's needs were unstated.
     - Minor
     - The slow corner is timed with the kit's maximum RC and the fast with its minimum, each from
       its own extraction. ``shs_one_cycle_short`` is applied by the sequencer bench's tests. The
       feedback deck breaks the loop at the op-amp output. The amplify loop also runs with out at
       2.5 V and prints the worse margin. The datasheet states vref's and ibias's requirements.
     - ``flow/run.sh`` through the flow rows, ``tests/test_sequencer_bench.py``, the model bench,
       the ``phase_margin`` rows, and the datasheet.
