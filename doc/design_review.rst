Design review
=============

The plan was reviewed before design work by readers who had no part in it and
worked failing cases by hand. A second reading of the plan added cases 9 to 12, and the review after the first cut cases 13 to 22.
A review of the drawn and extracted design added cases 29 to 36, and its follow-up work cases 37 to 39.
Each finding below is fixed in the design or has a stated reason, and each names
the test or run that covers it. Where that run is not built yet, the row says
which later work brings it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A middle code set for DC balance (gm2 Rcs = 4.0) misses the cancellation
       point, which needs Rcg (1/Rs + 1/Rin) divided by the coupling loss, near
       4.8 to 5.7. The code rails at 63 and M1 with M2 draw up to 23 mW.
     - blocks cal_code, power_tt
     - The middle code is sized on the cancellation point, with the coupling loss
       included. The trim reaches about 0.5 to 1.5 times the middle current.
     - ``system`` prints the calibrated code and ``supply_mw``; the crossings
       print the code outside CI
   * - 2
     - A one-sided 250 uA test step reads M2's gain large by v/(2 Vov), and a
       10 us hold droops, so the loop lands 2 or 3 codes off.
     - blocks cal_code
     - A pre-bias sink of about half the test current makes the step symmetric.
       The test current is near 150 uA and the hold element gives about 60 us.
     - ``system.code_error`` (cal_code)
   * - 3
     - The 1 uF input block charges with a 92 us time constant, so a reset
       released after the 10 us ramp sees the pad still rising.
     - blocks cal_code at power-up
     - rst_n stays low for 0.5 ms after vdd reaches 1.7 V. The system bench starts
       from the operating point with the block charged.
     - ``startup`` prints ``settle_us`` and ``pad_settle_us``
   * - 4
     - One code moves the LNA's DC difference by several mV, so detector stage 1
       saturates far from DC balance.
     - blocks cal_code
     - Series input capacitors store the DC difference while store is high and
       are released before the stage storage switches.
     - ``detector`` at the DC differences of codes 0, 32 and 63 (detector_offset)
   * - 5
     - Each test step moves both outputs by about 15 mV in common mode, which a
       simple tail turns into a third of the half-code budget.
     - costs margin
     - Stage 1 has a cascoded tail.
     - ``detector`` applies the common-mode step
   * - 6
     - The linear current DAC makes one code worth 0.6 to 1.8 % of the CS gain,
       so a budget set at the middle step is short near the top.
     - costs margin
     - The detector is budgeted at the smallest step (45 uV residual in every
       sample).
     - ``detector.offset_ratio``
   * - 7
     - The CG and CS output losses differ, so the supply reaches the differential
       output at 16 to 20 dB.
     - blocks psrr
     - The row is read as supply to differential output. M2 is cascoded and each
       bias node is filtered toward its own rail.
     - ``psrr`` with 8 samples at every corner
   * - 8
     - NF at ff_hot and 800 MHz leaves only 0.2 to 0.5 dB of margin.
     - costs margin
     - NF is budgeted at ff_hot with the kit's noise models. M2 is a low-threshold
       device with L above minimum, because its flicker noise set the 100 MHz
       figure.
     - ``rf.nf_max_db`` at every corner; crossings outside CI
   * - 9
     - A half unit added during trials makes the SAR give floor(x - 0.5), one code
       below the nearest code, so with a detector offset the loop can land two
       codes off.
     - blocks cal_code
     - First a half unit, off during trials and on after done. It was removed
       later (case 14), so the search's own code is applied.
     - ``tests/cal_logic.test`` (nulls at 32.2 and 32.6 both give 32);
       ``tests/measure.test`` (trim search); ``system.code_error``
   * - 10
     - inj rising on the edge where store falls lets the later detector stages
       store part of the step as offset.
     - blocks cal_code on silicon, not in a noiseless transient
     - inj rises one cycle after store falls. A decision takes 8 cycles and
       calibration 54.
     - ``system.inj_delay_ns`` (own row); ``system.cycles`` (cal_cycles)
   * - 11
     - No configuration judges the extracted core, so a drawn core that misses NF
       or fails LVS would still pass.
     - blocks the binding rows after layout
     - A configuration of kind analog for ``lna_core`` with DRC, LVS and a
       resistance extraction, and the whole-circuit benches on the core's
       capacitance-only extraction.
     - ``signoff/lna_core.toml`` (DRC, LVS, core_gain, m2_current, two planted
       layout faults); ``rf``, ``system`` and ``iip3`` in ``signoff/lna.toml``
   * - 12
     - After the last decision hold stays high, so the CS gate keeps the last
       trial level and creeps to the final code over tens of microseconds.
     - blocks cal_code in use
     - The logic applies the final code, pulses hold low for
       one cycle, then raises hold and done. Hold stays high in normal operation.
     - ``system.gate_offset_codes`` (own row); ``tests/cal_logic.test``
   * - 13
     - After the first cut, mismatch at ss_cold needs code 65 in one sample, so the
       code rails at 63; the null's spread is 3.5, 6.2 and 1.8 codes (one sigma)
       because the DAC's reference follows the constant-gm current.
     - blocks the cancellation in some parts
     - The trim DAC has its own constant-gm reference on an M2-type device and the
       core's poly unit, and a larger CS replica.
     - ``system.rail_codes`` in 8 samples at every corner (own row rail_margin)
   * - 14
     - The calibrated code sits one to two codes above the least-noise code; the
       decision null lies above the small-signal null.
     - blocks cal_code
     - The pre-bias is a floating current, so the step is near symmetric about
       the pad's level. The CG padding is gone from the drawn core, which was too
       slow at outp, and the half unit is removed because the band's optimum lies
       about half a code below the low-frequency null.
     - ``system.null_offset_codes`` (own row null_offset), ``injector.pre_share``
       (own row pre_share, with a planted fault); ``system.code_error``
   * - 15
     - The detector's noise per decision is 0.5 code or more at ff_hot, so
       about one part in three lands two codes off.
     - blocks cal_code on silicon
     - Nine-cycle decision with the latch storage released after stage 3 settles,
       a test current near 270 uA, a filtered sink and cascode bias. Still open at
       ff_hot, where the tracking DAC made the top step smaller.
     - ``detector_noise.noise_estimate_codes`` (own row, an estimate from .noise);
       ``system_seeded`` with four seeds at tt and ff_hot (own row seeded_errors)
   * - 16
     - The step between codes 62 and 63 collapses at ff_hot, so detector_offset
       misses in 11 of 32 samples.
     - blocks detector_offset
     - The tracking reference of case 13.
     - ``detector.offset_ratio`` in 8 samples at every corner
   * - 17
     - One steering switch carries all 32 MSB units, so M2's current falls from
       code 31 to 32.
     - blocks cal_code near the carry
     - Each bit's switches are scaled with its weight.
     - ``dac.dnl_min_lsb`` (own row dac_monotonic)
   * - 18
     - NF is 4.46 dB at ff_hot on the schematic, 0.04 dB inside the limit, before
       the drawn core adds anything.
     - blocks nf on the extracted core
     - Rcg near 250 ohm on one 1 kohm unit, Rcs of 14 units, M2 720 um wide.
     - ``rf.nf_max_db`` on the extracted core at every corner
   * - 19
     - Equal output RC products leave the CG path leading, and the CG padding also
       moves the band-summed noise optimum, most at ss_cold.
     - costs NF and moves cal_code
     - A sweep of outp's capacitance on the extraction showed the 6 um pad too
       large, and the pad was taken out of the layout.
     - the sweep in ``doc/design_notes.md``; ``system.null_offset_codes``
   * - 20
     - After a 0.5 ms reset wait the pad still drifts by 24 to 30 uV/us, which reads
       as a fixed error in every decision.
     - costs 0.15 to 0.25 code
     - rst_n stays low for 1 ms (port table). The pad then drifts by about
       0.2 uV/us.
     - ``system_wait`` at tt and ss_cold (own row wait_shift)
   * - 21
     - The CI estimate left out the mismatch runs of the system bench.
     - costs the 30-minute aim
     - The wall time of the whole run is recorded with each landing.
     - ``bash .ci/run``
   * - 22
     - Two design notes were wrong: poly resistors do appear in the per-device
       noise list, and eta is near 0.86, not 0.98.
     - misleads later work
     - Both notes are corrected.
     - ``doc/design_notes.md``, the lna_core comments
   * - 23
     - PSRR at ff_hot is 27.7 to 28.7 dB in the eight samples after the core was
       resized and drawn, because outn follows the supply about 3 % less than
       outp through M2's drain.
     - blocks psrr
     - An 8 kohm poly resistor from outp to vss in the drawn core gives outp the
       same loss. A blocking capacitor in series was tried first and moved the
       calibration by two codes.
     - ``psrr`` with 8 samples at every corner; ``system.null_offset_codes``
   * - 24
     - The bias settles 3.7 us (tt) and 5.9 us (ss_cold) after the ramp, because
       the mirror gate carries 7.2 pF for the detector's noise.
     - blocks startup
     - The mirror gate is back to 1.8 pF, and only the cascode PMOS keeps a slow
       filter, fed from its own copy of the reference branch.
     - ``startup`` at every corner; ``detector_noise`` at every corner
   * - 25
     - Supply power at tt is 20.1 to 20.2 mW, because the DAC steers every unit
       that is off to ground after calibration too.
     - blocks power_tt
     - The dump path of the off units opens after det_en falls.
     - ``system.supply_mw`` at tt (power_tt)
   * - 26
     - The decision null at ff_hot lies 0.34 code above the least-noise code, half
       code included. With inj held off the outputs still drift between inj and
       latch, because each pre-bias switch kicks its source's filtered gate
       through Cgd and the gate recovers with a 0.64 us time constant.
     - blocks null_offset
     - Both pre-bias filter capacitors are 3.5 pF instead of 3.2 pF, which takes
       0.09 to 0.15 code off the null at the three corners.
     - ``system.null_offset_codes`` (own row null_offset); the split in
       ``doc/design_notes.md``
   * - 27
     - ss_cold sample 1 calibrates two codes below its least-noise code, because
       the first decision reads 0.5 to 0.6 mV low while the DAC's dump switches
       close after det_en rises.
     - blocks cal_code
     - The logic keeps det_en and store high for six cycles before the first
       decision, and done rises on the 64th edge.
     - ``system.code_error`` in 8 samples at every corner (cal_code);
       ``tests/cal_logic.test``
   * - 28
     - At the crossings the decision null lies about a code above the least-noise
       code at ss_hot, and the step between codes 62 and 63 is near 50 uV at
       ff_high_passives, where M2 nears the edge of saturation.
     - costs cal_code outside the three corners
     - Open, listed under crossings in the pending list with the figures of the
       last crossings run.
     - ``make crossings`` and ``doc/crossings.md``
   * - 29
     - M2's source and the core's supply reach their pins through about 9 ohm
       of single vias and narrow second metal. On a resistance extraction the
       core gain falls from 17.1 to 11.1 dB at tt and M2 runs near 4.4 mA.
     - blocks cal_code, nf and power on silicon
     - Supply and ground on fifth-metal straps, via arrays at every change of
       layer, M2's sources strapped over the whole finger. The core's own
       configuration extracts resistance. M2's current still reads 2.4 to
       7.3 % below the schematic's, partly from the extraction's per-finger
       devices, so that row is open.
     - ``core.gain_db`` and ``core.m2_current_error_pct`` in
       ``signoff/lna_core.toml``, with a planted fault (cut ground vias);
       ``signoff/pending``
   * - 30
     - After calibration the detector's input gates float behind 1.2 pF on each
       output, so each output's load is set by leakage and may differ.
     - costs cal_code and NF margin
     - While det_en is low, vbg is pulled to vss and each input gate to vbg
       through 200 kohm. Each output then sees 85 to 90 fF at 800 MHz.
     - ``detector_load`` (a record); ``rf``; ``system``
   * - 31
     - The decision null is read from a lone decision, while each pre-bias edge
       kicks a filtered gate and the tails of a chained calibration add up.
       The search truncates and the tail happens to lift it back.
     - costs cal_code margin
     - The pre-bias sink returns to outp while pre is low and the source feeds
       outp from reset until done, so no drain collapses between decisions. A
       half DAC unit comes on after the trials, so the search rounds. The null
       is read from the chained calibration's own test steps.
     - ``system.null_offset_codes`` (own row null_offset),
       ``system.code_error`` (cal_code), both at the three corners; the
       crossings and 45 and 55 ohm sources as a record in
       ``doc/design_notes.md``
   * - 32
     - done rises on the 64th edge, so a release of rst_n that the
       synchroniser takes one edge late gives 65.
     - blocks cal_cycles for some releases
     - Four start-up cycles instead of six, so done rises on the 62nd edge. The
       trim DAC's dump switches follow done, so they no longer need settling
       time after det_en rises.
     - ``tests/cal_logic.test`` (releases at 0, 0.1, 0.5 and 0.9 of a period
       before an edge); ``system.cycles`` (cal_cycles)
   * - 33
     - In use hold sits at vdd, and the bypass dummy couples its ripple into
       the CS gate, while the ``psrr`` bench drove every control from an ideal
       DC source.
     - costs psrr margin
     - The ``psrr`` bench's controls follow the supply. The worst corner moves to
       ff_hot, near 34 dB.
     - ``psrr`` with 8 samples at every corner
   * - 34
     - A trim-search trial stalls at ff_hot on another mismatch draw, because the
       bypass dummy with drain and source on gate2 defeats the trapezoidal rule.
       The ``psrr`` and ``rf`` benches also read their own search's code, not
       the calibrated one.
     - fails CI on other draws
     - Every bench transient integrates with Gear's second order. ``psrr`` and
       ``rf`` take the code from the whole circuit's calibration.
     - ``psrr`` at ff_hot on the seed-2 draw, as a record
   * - 35
     - ``inj_after_store`` times two logic outputs and cannot fail, and the
       ``startup`` bench did not start from the reset state or watch vbcas.
     - hides a failure
     - A row on the time from the detector's last release to the test current,
       in every decision, and a start-up from the reset state that times every
       bias, vbcas and the pre-bias gates included.
     - ``system.release_margin_ns`` (own row release_before_step);
       ``startup.bias_settle_us`` (own row bias_settle)
   * - 36
     - ``make system`` fails in a fresh clone, because it does not build the
       extraction it simulates.
     - blocks a new user
     - ``make system`` depends on the extraction.
     - a fresh clone, as the README says
   * - 37
     - The self-timed last release of the detector came 30 ns after the test
       step at ss_cold and, with a Vgs/R timing current tried next, 8 ns after
       it at ff_high_passives, so part of the step was stored away.
     - costs detector gain and noise margin
     - The latch storage has its own logic control, store_latch, which falls
       100 ns after store and 50 ns before the test current.
     - ``system.release_margin_ns`` (release_before_step)
   * - 38
     - The ``detector`` and ``detector_noise`` benches fed the detector from an
       ideal 10 uA, while the bias generator's current moves from 0.6 to 1.6
       times that over the corners.
     - hides a corner failure
     - Both benches take the bias from the bias generator.
     - ``detector.offset_ratio``; ``detector_noise.noise_estimate_codes``
   * - 39
     - The CS gate against the DAC's replica was read at the instant done rises,
       which is also the edge that opens the bypass.
     - the row read the switching edge
     - It is read 20 ns later, before the dump switches open.
     - ``system.gate_offset_codes`` (own row final_gate)
   * - 40
     - Injector at the pins, 11 to 15 ohm from M1 on the resistance
       extraction: calibration ran to code 63.
     - blocks cal_code
     - Taps on M1's drain straps and source strap; wide input and gate wiring;
       M2 at 900 um.
     - ``system.code_error`` (cal_code)
   * - 41
     - Uncancelled wiring and resistor noise on the resistance extraction: NF
       4.86 dB at ff_hot.
     - blocks nf
     - Wide input wiring; Rin of two units, Rcs of 16, M1 at 1.5 mA; injector
       resized for the higher pad.
     - ``rf.nf_max_db`` (nf)
