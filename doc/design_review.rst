Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by reading and arithmetic, without simulation, and reported faults with a failing case each. A second reading of the plan later added R1 and R2, and a review of the first milestone's converter added M1 to M11. The plan carries every fix below. The last column names the bench or test that covers each finding, or the milestone that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Comparator gates, switch junction and wiring on the top plate hold signal charge. With 2 um units the gain rises 2.7 to 4.3 % and input k = 62 reads 126 for 124.
     - Breaks codes rows
     - Comparator SIG inputs sit behind isolation switches and are reset to VCM in track. 3 um units. Fixed units F_S = 4 u - Cp_top. Gain budget 0.8 % at every corner.
     - ``dac_ratio`` (gain_error_pct), ``dc_codes32`` end inputs, gain fit printed by the DC benches
   * - F2
     - A 1 ns gap leaves the REF-DAC 32-step at 17.9 of 32 V_u at P1 at ss_cold, so k = 22 reads 41.
     - Breaks codes_corners
     - Gap of 2 ns. REF step and B2/A3 drivers settle with a time constant of 0.35 ns or less.
     - ``dac_ratio`` (ref_ratio_p1_pct at the P1 CLKC edge) at every corner, ``dc_codes32`` at ss_cold
   * - F3
     - B2/A3 drivers start 0.24 ns before the bootstrapped switch is off (gain +2.5 %). A REF step during VCM reset moves the late thresholds by 0.64 V_u.
     - Loses margin
     - Drivers, isolation switches and REF step turn on only after the bootstrapped, input and reset switches are below threshold, with 100 ps of margin at ss_cold, and the reverse at the start of track.
     - ``handover`` (hold_gap_ps, track_gap_ps) at every corner
   * - F4
     - A slow CMP_MID sets both DREG1 and DREG2. The small group moves by zero but the code counts q1 = 2, so x = 64 reads 80.
     - Breaks metastable_code
     - NCE flagged whenever DREG1 equals DREG2, both clear or both set.
     - ``tests/test_codes.py`` (both-set and both-clear in every cycle), ``forced_nce``; encoder bench in milestone 3
   * - F5
     - Cycle 3 has no redundancy. A 10 % REF-DAC ratio error costs 0.4 LSB there and 1.2 dB of SNDR.
     - Loses margin
     - Corrected absorbed errors (10, 2, 0, 0 LSB). REF-DAC ratio within 3 % of V_u at every corner.
     - ``dac_ratio`` (ref_ratio_p1_pct to ref_ratio_p4_pct) at every corner; model SNDR in milestone 3
   * - F6
     - Inputs at code centres hide every error below half an LSB, so a converter with 7.3 mV offsets still reads every code right.
     - Rows cannot fail
     - Inputs x_k = 0.5 + 127 k / 63, ideal floor(x_k), the 32-input set every even k.
     - ``tests/test_inputs.py``, ``dc_codes64``, ``dc_codes32``
   * - F7
     - At the P1 step only two of the four input devices of CMP_HIGH and CMP_LOW conduct, so their offset there reads low against P3 and P4.
     - Rows can pass falsely
     - Offsets measured at the P1 and at the P4 step, referred to the comparator's own SIG inputs.
     - ``comparator_offset``, 30 samples at tt
   * - F8
     - 0.2 mV resolves well inside the 3 ns phase, so the metastable row never reaches the NCE path.
     - Row met by construction
     - Row kept as worded, threshold bisected on the converter's own netlist. A case of our own forces CMP_MID undecided in each of P1 to P4.
     - ``metastable`` at every corner, ``forced_nce``
   * - F9
     - lvt pairs of 7.5 um2 use up the 4 mV offset target alone, so a true 5 mV part reads above 6 mV with 17 % probability over 30 samples.
     - Offset rows fail on plausible seeds
     - lvt input pairs of at least 11 um2 a gate, latch at most 2 mV referred.
     - ``comparator_offset``, ``comparator_kick`` (decision_1vu_ns) at every corner
   * - F10
     - 330 devices at 1,500 to 3,300 points a conversion make dc_codes64 9 to 18 minutes in one run.
     - CI misses 30 minutes
     - DC sets split into chunks of eight inputs, model agreement inside dc_codes32, offset bisection inside one deck, steps capped at 50 ps.
     - Run times recorded in the README
   * - F11
     - With offsets acting in cycles 3 and 4, 17 to 21 % of 6 mV offset draws fall below 39 dB.
     - Loses margin
     - Model sndr_db is the median of 64 fixed-seed draws, tenth percentile printed beside it.
     - Model bench, milestone 3
   * - R1
     - The model has no sampler, so a near-Nyquist sine scores like a slow one. B2/A3 input switches with 2 ns of signal-dependent lag would cost over 1 dB that no DC row sees.
     - Loses margin
     - The sampler is benched with a near-Nyquist input, and its signal-dependent error goes into the model.
     - ``sampler_dynamic`` (whole converter, bins 480 and 32, ``make sampling``), ``make sine``; the model in milestone 3
   * - R2
     - Taking the larger of the P1 and P4 offsets in each sample before the sigma reads 0.6 of the true sigma, so a 9 mV comparator passes.
     - Rows pass falsely
     - Signed offsets printed one figure per REF step. The locked figure is the P4 offset, and project rows hold the P1 offset to the same 6 mV sigma.
     - ``comparator_offset``
   * - M1
     - At ss_cold the comparators kick CMPN by over 100 mV through a several-hundred-ohm pass gate, so CMP_LOW takes a -48 LSB residue for "above" and x = 20.66 reads 22.
     - Breaks codes_corners
     - Bootstrapped NMOS isolation switches, and a REF side that mirrors the SIG side (same isolation cell, three firing gate sets on each bus, REF top plates reset through a copy of the sampling switch).
     - ``comparator_kick`` (decision_1vu_ns, wrong_decisions, net_kick_mv) at every corner, with the converter's DRV wiring to the SIG-DAC logic, ``dc_codes32`` at ss_cold
   * - M2
     - The four-input comparator's threshold moves with any common-mode difference between its SIG and REF pairs, by about 1.3 LSB at the P3 step for 8 mV at ss_cold.
     - Loses margin
     - REF reset through a copy of the sampling switch, mirrored isolation, input pairs at W/L 6, the resets' charge draw from VCM returned from VREF each conversion.
     - ``cm_check`` (cm_difference_mv) at every corner
   * - M3
     - The decision bench sat each comparator alone on 10 kohm with an ideal clock, and the offset bench held its top plates with ideal switches, so both read optimistic figures.
     - Rows pass falsely
     - Both benches carry the real isolation cells, REF-DAC, VCM, phase logic and bootstrapped sampling switches, driven from 50 ohm sources.
     - ``comparator_kick``, ``comparator_offset``
   * - M4
     - The B2 and A3 falling halves pull up through two stacked PMOS and reach 63 % of their swing 1.1 ns after ISOB at ss_cold.
     - Loses margin
     - Every pull-up is one PMOS from VREF whose gate logic combines the register bit and DRV (``sigdac_logic``), with 3 um a unit for B2 and A3. DRV starts from iso_pre, in step with ISO, so that B2 and A3 settle before the P1 compare at ss_cold.
     - ``dc_codes32`` at ss_cold, ``dac_ratio`` (small_moves_ok)
   * - M5
     - VCMC swings 0.54 to 0.64 V within a conversion, VCM and VCMC are decoupled to VDD, and 10 um long MOS decaps hide their channel RC.
     - Loses margin
     - CMP_MID's REF gates on their own MIM hold node reset to VCM, VCM decoupled to VSS by 10 pF of MIM, no VCMC, and the VREF and VDD decaps in 2 um fingers.
     - ``cm_check``, ``power``, DC benches
   * - M6
     - The phase logic had no junction areas and no wire loads, so the ff_hot hand-over gap read optimistic.
     - Loses margin
     - The phase logic is built from own transistor gates with junction areas, with named wire loads on ISO, ISOB, CLKC, SMP, RST and the REF steps. Hold now also waits for RSTB.
     - ``handover`` (min_gap_ps) at every corner
   * - M7
     - The bootstrapped switch puts VDD + abs(VIN - VCM) from gate to top plate at the start of track, and 1.13 VDD on its discharge device at ss_cold.
     - Reliability
     - The boosted gate follows VOUT after an unboosted lead, and the discharge device sits on a rail that falls only after the bottom plate has started down.
     - ``bootstrap_switch`` (stress_over_vdd over every device's Vgs, Vgd and Vds) at every corner
   * - M8
     - Measurements passed when they could not measure: a decision time starting at 0, may_fail on a bisection, an unread small-moves flag, a one-register metastable bisection, ideal codes from a list.
     - Rows pass falsely
     - Figures start failing and every needed event voids the run when missing. The picks move into tested post scripts. small_moves_ok is a row. The metastable bench bisects both CMP_MID registers and fails on a band over 1 mV. The DC decks record their applied inputs, and the ideal codes come from those.
     - ``tests/`` (known-answer cases for each post script, code-centre inputs must fail), rows small_moves, metastable_code
   * - M9
     - Joining REFP and REFN in the gap moves the REF common mode by about 21 mV, and an unclocked dummy breaks the kick mirror.
     - Would break common_mode
     - No join. REF reset through a copy of the sampling switch, and the dummy stays clocked.
     - ``cm_check``
   * - M10
     - Milestone 1's CI was near its 30 minute aim before extraction, kicks, mismatch and faults were added.
     - Breaks the CI aim
     - A CPU budget for every bench in the README, a shorter offset search, faults on benches of a minute or less. ngspice's HSPICE mode for the kit's binned models, a node shunt and an iteration limit of 400 so that the operating point converges without gmin stepping, the array's extraction with parallel fingers merged, a metastable search in one transient, and offset trials steered by slopes read at the trips.
     - The clean-clone CI time recorded in the README
   * - M11
     - A near-Nyquist sine read about 39.4 dB at tt with sub-LSB errors mirrored about mid-scale, and about 28 dB at ss_cold with a dead zone from 15.5 to 22 LSB.
     - Loses margin, breaks codes_corners
     - M1 for the dead zone. The sub-LSB errors are tracked by the DC gain and offset fit of the DC benches and by the transistor sine run.
     - ``make sine`` at tt and ss_cold, outside CI
   * - V1
     - With an input held, the resets' charge draw pulls VCM 12 mV low, and x = 120.975 reads 122 at ss_cold.
     - Breaks codes_corners
     - A MIM charged from VREF returns the draw each conversion.
     - ``dc_held`` (codes_held)
