Design review
=============

The plan was reviewed before any design work, and a second reading of the plan followed. Each finding below names the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from the schematic unless a row says otherwise, and each names its run. Rows S1 and S2 are the second reading's cases, rows B1 to B9 were found while the circuit was built, rows L1 to L7 come from the review of the first landing and of the revised plan (regctl split from regcore, and regcore drawn), rows C1 to C7 and P1 to P5 come from the review of the complete design and of the plan for the work beyond the specification, and row D1 from a reading of the documents against the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A dead time with both bottom plates low turns both transfer PMOS on backwards, and an overlap turns both precharge NMOS on backwards. Supply current and VPUMP dips grow.
     - blocker
     - BP1 and BP2 are complementary and cross at mid-swing. The non-overlap acts inside each plate driver as break-before-make between its output PMOS and NMOS.
     - Own row ``phase_skew`` (doubler bench, every corner), the doubler bench's ``rev_charge_pc``, and the locked ``iq`` row (pump bench at typical).
   * - R2
     - At the slow corner the precharge NMOS in the substrate has a threshold equal to its gate drive, so the pump cannot deliver 145 uA above 3.13 V.
     - major
     - The precharge pair sits in an isolated p-well with its body on VDD. The headroom budget is taken at MIM low.
     - Own row ``pump_headroom`` (doubler bench, VPUMP at 145 uA, every corner) and the locked ``main``, ``vout`` and ``startup`` rows at the slow corner.
   * - R3
     - With the pass device fully on at start-up, the output overshoots by 9% at the slow corner and reaches 3.7 V at the fast corner with no load.
     - major
     - A soft start on the amplifier's reference (an RC of res_high_po and 20 pF released with the regulator), the pass device held off until EN is high and VPUMP is up, with that enable latched until EN falls, and the pass gate parked at a replica's voltage so that the loop never slews from saturation.
     - Own row ``startup_peak`` (pump bench, 0 and 100 uA, every corner), the locked ``startup`` and ``settle`` rows, and the search's start-up and overshoot requirements.
   * - R4
     - Above the Miller zero the pass gate does not follow VPUMP, so the ripple rejection at 10 MHz to 20 MHz is only 21 dB to 27 dB.
     - major
     - A MIM capacitor from the pass gate to VPUMP, sized by the corner-based search together with the Miller network. The rejection is measured with the ripple injected at the VPUMP node itself.
     - Own rows ``psr_10m`` and ``psr_20m`` (loop bench, every corner), the locked ``ripple`` row, and the search's rejection requirements.
   * - R5
     - At start-up and re-enable a top plate rises above its transfer PMOS well, or falls below ground, and injects charge into the substrate.
     - major
     - Each transfer PMOS well follows the higher of VPUMP and its own top plate through a bulk selector, and the precharge pair sits in an isolated p-well. The selector lags the fastest plate edges, so the clock generator drives the plates in soft, medium and full steps after every rising EN; the medium step lasts about 2 us so that VPUMP recovers after a re-enable before full drive. Worst forward bias 0.263 V from a discharged start and 0.279 V after a 2 us EN-low pulse, on the schematic (signoff run of the project's configuration, 2026-12-25).
     - Own rows ``plate_bias_start``, ``plate_bias_reenable`` and ``plate_negative`` (pump bench from a discharged start, re-enable bench with a 2 us EN-low pulse).
   * - R6
     - Wiring a common-centroid input pair straight keeps every unit's nets, so a planted layout fault of that kind passes LVS.
     - major
     - The planted layout fault lands one input-pair unit's gate strap on the other input, which changes the drawn connectivity.
     - Fault ``gate_strap`` in the regulator core's configuration, which fails ``lvs``.
   * - R7
     - With PG stuck low the test mode gives no verdict, and the count error can reach 2.98 cycles.
     - minor
     - EN passes the same two-flop depth as PG, DONE rises on PG or at saturation, PASS needs PG, and the count (1023 when saturated) is shifted out. The count is the number of rising clock edges from the first after EN to the first after PG, so it lies within one cycle of the power-good time. In the co-simulation the error is 0.11 to 0.64 cycles over the nine starts, three at each corner (cosim bench, whole circuit with the extracted core, sign-off run of 2026-12-25, the run record "Sign-off run of the complete design, 2026-12-25").
     - Locked rows ``testmode_count`` (cosim bench, EN at 1.000 us, then re-enables after 2 us EN-low pulses ending 30 ns and 70 ns after a clock edge, every corner) and ``logic_bench`` (logic bench: PG held low with WIN_HI = 1023, PG at counts 1022, 1023 and 1024, EN at three phases, a re-enable after 2 us, windows that pass and fail, TEST low).
   * - S1
     - With the deep n-well under the precharge pair on VPUMP, its junction to the p-well on VDD is forward-biased at every power-up and charges the reservoir through a vertical PNP into the substrate.
     - major
     - The deep n-well is tied to VDD with the p-well, so that junction never sees bias. The doubler netlist carries the p-well to deep n-well and substrate to deep n-well diodes with estimated areas.
     - Doubler netlist; the pump bench from a discharged start.
   * - S2
     - After a short EN-low pulse the 200 pF output keeps most of its charge, so power-good rises within a few clocks of the second enable and a good die fails its test count.
     - major
     - An NMOS driven from VDD discharges VREG while EN is low, without needing VPUMP. EN must stay low for at least 2 us between enables.
     - Own rows ``reenable_discharge`` and ``reenable_pg`` (re-enable bench, every corner), and the second and third starts of the cosim bench, each after a 2 us EN-low pulse, whose counts agree with the first.
   * - B1
     - At re-enable PG pulsed high for 190 ns with VREG at 14 mV, because the comparator's bias was switched off with EN and kept a stale decision.
     - major
     - The comparator's bias is no longer switched by EN, and its output node is cleared while EN is low (the note "Power-good pulse at re-enable").
     - Own row ``reenable_pg``.
   * - B2
     - The core's enable followed the VPUMP detector both ways, so a VPUMP below its trip (VDD + 1.2 V when cold) switched the regulator off, and with a lower trip the core started on the pump's soft-start plateau, restarted its soft start when VPUMP sagged, and overshot by 2.3% at the fast corner with no load.
     - major
     - The core's enable is a latch that sets once EN is high and VPUMP passes the trip and clears only when EN falls. The trip sits at VDD + 0.87 V to 1.27 V over the 17 corners, above the pump's plateau (the note "VPUMP detector and the core's enable", the run record "VPUMP detector trip over the 17 search corners").
     - The search's DC error requirement at the lowest VPUMP of the budget, and own row ``startup_peak``.
   * - B3
     - The amplifier's and the core's bias diodes sat on inner nets, so the amplifier ran on leakage.
     - major
     - Both diodes sit on their ports (the note "Bias pins left unconnected in the regulator core").
     - Loop bench and the search's supply-current requirement.
   * - B4
     - The output did not move until 4 us after EN and then overshot by up to 15%.
     - major
     - The first stage parks at its operating point and the pass gate at a replica's voltage while disabled (the note "Slow start and overshoot of the regulator core").
     - Own row ``startup_peak`` and the locked ``startup`` rows.
   * - B5
     - With the replica a tenth of the pass device, the parked pass device carried up to 90 uA before the core was enabled, because the amplifier's output-stage imbalance flows into the replica, and VREG rose to 0.66 V ahead of the soft start.
     - minor
     - The replica is the pass device's own size, which left VREG at 0.60 V to 0.76 V when the core's enable set. Now the pass gate is held at VPUMP until the VPUMP detector trips, the amplifier's second stage and bias are off while the core waits, and the core waits for the pump's full drive, so VREG is at most 0.204 V when the core starts (the sign-off run with the extracted core, 2026-12-25; the note "Slow start and overshoot of the regulator core").
     - Own row ``pass_hold`` (pump bench, 0 and 100 uA, every corner) and the README's ports section.
   * - B6
     - While EN is low the clock stops with both plates low, so both transfer PMOS conduct from VPUMP back into the flying capacitors and VPUMP bleeds to about VDD plus a threshold.
     - minor
     - None needed now: VPUMP is emptied while EN is low (row B7), so the bleed no longer sets the state at a re-enable.
     - Re-enable bench.
   * - B7
     - After a 2 us EN-low pulse VPUMP stayed above the detector's trip and the detector kept its decision, so the core started during the pump's soft drive, ran in dropout with its gate pulled low, and VREG overshot to 3.14 V when the pump reached full drive.
     - major
     - NMOS driven from VDD empty VPUMP and clear the detector while EN is low, so every enable waits for VPUMP as after power-up. The peak after a re-enable is now 2.8002 V at most (the note "Overshoot after a re-enable").
     - Own rows ``reenable_peak``, ``reenable_vpump`` and ``reenable_pass_drain`` (re-enable bench, every corner).
   * - B8
     - Emptying VPUMP pulls amplifier nodes under ground by up to 0.73 V for up to 1.4 us of each EN-low pulse, forward-biasing small NMOS drains to the substrate (about 20 pC, an estimate).
     - minor
     - Fixed with the VDD-level disable DISV (row L6).
     - Own row ``powerdown_low``.
   * - B9
     - During the soft start PGTAP leads its share of VREG by about 60 mV, because the feed-forward capacitor across the divider's upper section couples the ramp into it, so PG rises with VREG at 2.541 V, about 0.2 us before VREG reaches the 2.585 V trip (model bench, transistor run at typical and 100 uA, sign-off run of the complete design, 2026-12-25).
     - minor
     - None: PG still rises within 2% of the trip and only while VREG rises at the soft start's rate, and the trip holds for slow changes. The datasheet states it.
     - Own rows ``pg_trip_rise`` and ``pg_hysteresis`` (slow changes of the tap), and the test mode's count window.
   * - L1
     - With ripple injected at the VPUMP node, the rejection from VPUMP to VREG falls to 6 dB to 11 dB between 100 kHz and 3 MHz, so VDD noise in that band reaches VREG almost unattenuated.
     - major, after the specification
     - None yet. The remedy changes the amplifier's output stage or adds a feed-forward path, and so the drawn core, and comes after the whole specification is built, with its own review. The loop bench prints the rejection at 10 kHz, 100 kHz and 1 MHz and its minimum from 1 kHz to 30 MHz. On the extracted core the minimum is 6.4 dB to 10.5 dB, at 180 kHz to 3 MHz (loop bench at the three corners, 2026-12-25).
     - Stretch row ``psr_min_stretch`` (loop bench, 0 and 100 uA, every corner), which gates nothing.
   * - L2
     - At the crossings a top plate rises 0.304 V over its well after a 2 us EN-low pulse (ff, 1.71 V, 85 C, res low, cap high), and 0.323 V in the doubler bench (ss, 1.71 V, 85 C).
     - major
     - The core's enable waits for the clock generator's full drive (FULL) as well as for the VPUMP detector, so the soft start never loads the pump in its soft drive, and a switch under the clock generator's pull-downs holds both bottom plates near ground from 0.4 us after EN falls (the note "Plate hold while EN is low"). The top plate's forward bias is now 0.265 V after the EN-low pulse at ff, 1.71 V, 85 C (re-enable bench on the extracted core, ``signoff sim signoff/jars.toml reenable --corner fast --at vdd=1.71``, 2026-12-25) and 0.250 V in the doubler bench at ss, 1.71 V, 85 C (``signoff sim signoff/jars.toml doubler --corner slow --at temp=85``, 2026-12-25).
     - Own rows ``plate_bias_reenable_low_supply`` and ``plate_bias_doubler_hot``, and ``make crossings`` (runs/crossings-*.log).
   * - L3
     - An overload that pulls VREG slowly through the power-good threshold made PG fall and rise twice within 70 ns, while VPUMP sagged with its ripple.
     - major
     - The comparator's VPUMP-low gate had no hysteresis, so the ripple crossed its trip on every cycle. It now has hysteresis and a ripple filter. At the crossings its trip, VDD plus a PMOS threshold, still moved 0.45 V and missed both gate rows, so the gate became a comparator of divided VPUMP against VREF that runs from VDD, closing at 2.76 V to 2.78 V and opening at 2.86 V to 2.88 V over the three corners and five crossings (the note "VPUMP-low gate of the power-good comparator"). The comparator's falling trip still drops with the rate at which VREG falls (2.478 V at 100 mV/us at fast); no row covers that.
     - Own rows ``pg_edges_crossing``, ``pg_edges_sag``, ``pg_edges_overload``, ``pg_gate_close`` and ``pg_gate_open`` (power-good benches, every corner), and ``pg_gate_close_hot``, ``pg_gate_close_low_supply`` and ``pg_gate_open_cold`` at the crossings.
   * - L4
     - No row held the power-good comparator's trip, so a change could move the 92% trip without failing CI.
     - minor
     - The power-good benches joined the project's configuration.
     - Own rows ``pg_trip_rise``, ``pg_hysteresis``, ``pg_vpump_low``, ``pg_en_low`` and ``pg_trip_mismatch`` (30 samples, 3 sigma).
   * - L5
     - Once regcore is drawn, every bench simulates its extraction, so a planted fault that patches the schematic alone either breaks LVS or leaves the extracted circuit whole.
     - major
     - The Miller fault patches the amplifier's schematic and the layout script alike and rebuilds the layout, so the extracted core loses the nulling resistor too. The divider-tap fault moves FB one unit lower in the schematic and in the layout script, and the model bench takes the regulator's gain and offset from operating points of the extracted core, so the model's output moves to about 3.05 V.
     - Fault ``miller_resistor_short`` in both configurations (fails ``pm``), and fault ``divider_tap`` (fails the own row ``model_vout`` on the model bench).
   * - L6
     - Emptying VPUMP drags the amplifier's low nodes to -0.73 V at slow, about 20 pC into the substrate per EN-low pulse, and the clamps that could stop it are driven from VPUMP, which has collapsed.
     - major
     - regctl gives regcore DISV, a disable at VDD level, which drives NMOS clamps on n1, nd, nz and the tail while EN is low, and an n-well ring on VDD surrounds the amplifier's NMOS in the layout. The lowest core node is now -0.20 V to -0.23 V over the three corners (FB, a poly node with no junction, in the sign-off run with the extracted core, 2026-12-25), and the nodes with n+ drains stay above -0.03 V (the note "Core nodes under ground while VPUMP is emptied"). At the crossing of ff, 1.89 V, 85 C, res high and cap low, FB reaches -0.304 V while the nodes with n+ drains stay above -0.07 V, listed on the pending list (runs/crossings-ff_1v89_hot_reshigh.log).
     - Own row ``powerdown_low`` (re-enable bench, every corner).
   * - L7
     - If EN and PG share one synchroniser, cutting it to one flop moves both edges and leaves the count unchanged.
     - minor
     - The fault is planted on PG's synchroniser alone, and the logic bench checks exact counts with PG placed at stated phases of the clock (25, 50 and 75 ns after a rising edge around the model, 40 ns from the bench's own PG). Under the fault every count stopped by PG reads one less.
     - Fault ``pg_one_flop`` (fails ``logic_bench``).
   * - C1
     - After a 1 kohm overload or a clock pause with EN high, the amplifier holds the pass gate at ground and VREG follows the recovering pump to 3.29 V to 3.58 V with PG high (recovery bench on the design before the repairs, the run record "Recovery bench on the design before the repairs").
     - major
     - Partly. A loss of VPUMP now re-enters the clock generator's soft drive and clears the core's enable until FULL returns, so the soft start ramps again and VREG comes back along it: after the overload and both pauses VREG peaks at 2.800 V at every corner (recovery bench, sign-off run of 2026-12-26 on commit 24b68b5, the run record "Sign-off run of the repaired design, 2026-12-26"). The current limit and the anti-windup that keep VREG up through a short overload belong to the regulator core and are not built yet.
     - Own rows ``plate_bias_restart`` and ``recovery_pg_edges`` (recovery bench, every corner). The rows on VREG after each release come with the current limit.
   * - C2
     - A clock restart after a 3 us pause meets a VPUMP of 1.9 V to 2.1 V at full drive and lifts a top plate 0.47 V to 0.64 V over its well, 0.46 V to 0.76 V after a 10 us pause.
     - major
     - The clock generator counts its soft and medium drive in CLK edges (32 and 16) and re-enters them once after each loss of VPUMP, re-armed by FULL with VPUMP good. The VPUMP detector follows 2 VDD with about 0.2 V of hysteresis (the note "Re-entry of soft drive after a loss of VPUMP"). The largest bias after a restart is now 0.260 V, 0.284 V and 0.193 V at typical, slow and fast at 100 uA, and 0.284 V at slow with TEST high (recovery bench, sign-off run of 2026-12-26 on commit 24b68b5, the run record "Sign-off run of the repaired design, 2026-12-26"). The falling trip lies 50 mV above the regulator's start-up dip at slow and 100 uA, which stays on the pending list.
     - Own rows ``plate_bias_restart`` (every corner), ``plate_bias_restart_test`` (slow corner, TEST high), ``detector_hysteresis`` and ``detector_edges`` (detector bench, every corner).
   * - C3
     - The soft start's resistor hangs from VREF to a grounded capacitor while EN is low (16 uA to 19 uA) and dips VREF by 166 mV to 194 mV at every enable through the bench's 10 kohm.
     - major
     - The soft start's 20 pF is charged from a mirror of IBIAS and joined to VREF through 100 kohm only 8 mV to 11 mV below it, and the power-good comparator's reference input reaches its input pair through 500 kohm and 4 pF (the note "Soft start from a mirror, with a handover to VREF"). The pin draws no current while EN is low before the first enable, and VREF moves by at most 0.84 mV at the enable and at each event of the recovery bench at every corner (sign-off run of 2026-12-26 on commit 24b68b5, the run record "Sign-off run of the repaired design, 2026-12-26").
     - Own rows ``vref_pin_current`` and ``vref_step_enable``, ``vref_step_step``, ``vref_step_overload``, ``vref_step_pause3`` and ``vref_step_pause10`` (recovery bench, every corner).
   * - C4
     - A load step from 0 to 100 uA and back with 10 ns edges takes VREG to 2.709 V and 2.891 V at the fast corner.
     - major
     - None yet. The loop's crossover at no load is raised with the regulator core's redesign.
     - The recovery bench prints VREG's extremes in the load step (``vreg_max_step_v``, ``vreg_min_step_v``); the row comes with the core's redesign.
   * - C5
     - The test mode's count hardly depends on the pump, so a die with both flying capacitors at half value passes.
     - major
     - With TEST high, regctl switches a 100 uA test load (ten times the IBIAS diode, 97.9 uA to 98.6 uA at the three corners) onto VREG, and the co-simulation takes its load from it. ``make screen`` runs the co-simulation on copies of the design with ten defect patches at the three corners. Its table has not been run on this design yet, so what the count catches is still open on the pending list.
     - Locked row ``testmode_count`` (cosim bench, with the test load), and ``make screen`` when it has been run.
   * - C6
     - The model's power-good came 2 to 7 cycles ahead of the transistors'.
     - minor
     - The model counts the clock generator's drive steps in clock edges, with a load line fitted for each step, ramps its reference at the soft start's fitted slope after a wake-up delay fitted from the regulator's start-up run, and carries the test load measured in a core run. Its power-good time is 0.19 cycles and 0.11 cycles early at slow and typical (model bench, sign-off run of 2026-12-26 on commit 24b68b5, the run record "Sign-off run of the repaired design, 2026-12-26"); the run at fast failed there on a fitted soft-drive resistance of -3.9 ohm, which the bench now takes as zero.
     - Own row ``model_pg_time`` (model bench, every corner), and the logic bench's windows round the model's count of 94 at typical with TEST high.
   * - C7
     - PG glitched for 3.6 ns when an overload was released, because VPUMP then carries about 140 mV of ripple at the VPUMP-low gate's release level.
     - minor
     - The gate's reference is filtered, its VPUMP filter lengthened to about 160 ns and its hysteresis raised to about 190 mV, and the sag bench applies a 160 mV sawtooth at 20 MHz and 10 MHz (the note "Power-good glitch at pump edges under an overload").
     - Own rows ``pg_edges_sag``, ``pg_edges_overload`` and ``pg_edges_sag_10mhz`` (power-good sag bench, every corner), and ``recovery_pg_edges`` (one fall and one rise at each overload and pause, none at the load step).
   * - P1
     - A soft start fed from VREF through a resistor still loads VREF at every enable.
     - major
     - The capacitor is charged from the IBIAS mirror and VREF is joined only for the last millivolts, as in C3.
     - Own rows ``vref_step_enable`` and the other ``vref_step`` rows.
   * - P2
     - Restart triggers keyed to power-good or to the VPUMP detector fire in every normal start-up.
     - major
     - No soft-start restart is keyed to power-good. The re-entry is keyed to a loss of VPUMP only after FULL has returned with VPUMP good, which a normal start-up never gives. The anti-windup clamp comes with the regulator core's redesign.
     - Locked ``settle`` and ``startup`` rows and own ``startup_peak`` row (pump bench, every corner), which are still met.
   * - P3
     - Soft drive re-entered on the VPUMP detector either never ends or fails after a long pause.
     - major
     - The steps are counted in CLK edges, so a pause freezes them. One re-entry per loss, re-armed by FULL with VPUMP good, and the detector's hysteresis is more than twice the ripple.
     - Own rows ``plate_bias_restart`` with 3 us and 10 us pauses, and ``plate_bias_restart_test`` at the slow corner with TEST high.
   * - P4
     - A deep n-well on VPUMP would forward-bias the pump's isolated p-well, and no extraction shows it.
     - major
     - The deep n-well is on VDD in the schematic. The check of the tap's net in the extraction comes with the drawn pump.
     - Doubler netlist; the drawn pump's configuration when it is drawn.
   * - P5
     - Transient rows judged against the full window let a 3-sigma die leave it.
     - minor
     - The rows on VREG after a release and in a load step use 2.741 V to 2.863 V. They come with the regulator core's redesign.
     - The recovery bench's VREG figures.
   * - D1
     - The documents read default-tolerance ripple as a miss, power-good hysteresis as holding for slow changes, and the VREF pin as idle after a disable.
     - minor
     - Statements narrowed to what was measured.
     - Datasheet, README, pending list.
