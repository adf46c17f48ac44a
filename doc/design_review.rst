Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan (R1 to R10). A second reading of the plan and the specification raised R11 and R12. Each
finding below was worked through against the plan and fixed there, and no limit of the
specification was eased to close one.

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
     - The length alternative is gone. Every gate that could see the full VDDA is protected, and a
       project row holds the channel's largest gate-oxide voltage to 3.3 V.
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
