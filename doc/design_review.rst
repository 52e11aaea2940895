Design review
=============

The plan was reviewed before design. The revised core (cascoded input pair, bias block, finger width) was reviewed
again, from the specification and a description of the revision, while its first cut was being tuned. A further set of cases was worked from the plan and the specification. Each
finding is listed with its failing case, severity, the fix or the reason for none, the test or run that covers it,
and its status after the last ``signoff run`` (extracted core).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - DR-1
     - Output CM error with sense devices degenerating the sinks: 60-110 mV worst of 20 against +-30 mV.
     - serious
     - Triode sense and reference pairs degenerate the two branches of a small error amplifier with its own DC gain.
     - ``mismatch`` bench: ``output_cm`` over 20 samples at every corner; the bench prints the tail current.
     - met on the extracted core at every corner over 20 samples (PR-2)
   * - DR-2
     - ``vbn`` is a second pole in the CM loop; 33-40 deg.
     - serious
     - Equal CM-only caps from ``vbn`` to both outputs, now 0.8 pF each.
     - ``cmloop`` bench: ``pm_cmfb`` at every corner.
     - met: 59.0 deg worst (ss_cold), extracted core
   * - DR-3
     - Top stack at ss_hot: two PMOS need 0.31-0.33 V, 0.29 V is left at 0.85 V output; gain collapses.
     - serious
     - PMOS cascodes in weak inversion, sources' VSD cut to about 0.17 V. Not enough at ss_hot; gain boosting of the
       PMOS cascodes is the planned fix.
     - ``step``, ``fullscale`` and ``headroom`` at every corner.
     - met: gain 7.965 at ss_hot with boosted cascodes, extracted core
   * - DR-4
     - Summing node: pseudo-resistor drops 100x with temperature; gate current pulls the node down.
     - serious
     - Replica-biased pseudo-resistor pair and a gate-leakage injector. The input pair's gate current (up to 117 pA)
       still exceeds what the pair can carry at 530 Mohm at the fast corners.
     - ``pseudores`` bench in the closed stage at every corner: ``r_mohm``, ``v_across_mv``, ``i_gate_pa``,
       ``i150_pa``; ``settling`` at ff corners.
     - met: 788 Mohm worst (ff_hot); net current 0.5-12.7 pA
   * - DR-5
     - DC gain limited by the fold node; 66 dB at tt gives under 62 dB hot.
     - serious
     - Cascoded input pair, L = 2 um NMOS cascodes, weak-inversion PMOS cascodes.
     - ``openloop`` bench: ``a0_db`` at every corner, with ``r_up_kohm`` and ``r_dn_kohm`` from the devices'
       operating points.
     - met: 69.7 dB worst (ss_hot), extracted core
   * - DR-6
     - Single voltage injection reads 4-7 deg high.
     - serious
     - Tian's double injection in ``dmloop`` and ``cmloop``, from one shared probe file.
     - ``tests/test_loop_measurement.py`` on two-pole macromodels with known margins (within 1 deg).
     - done: 10 of 10 tests pass
   * - DR-7
     - Sense gates tied inside the core, so no bench can break the CM loop.
     - serious
     - ``senp``/``senn`` are core ports, joined to the outputs in ``hakra.spice``.
     - ``cmloop`` breaks the loop there.
     - done
   * - DR-8
     - Full-scale step from a resting stage drives the outputs out of range.
     - serious
     - Input 0 to -37.5 mV, held 250 ns, then to +37.5 mV; gain over the 75 mV step.
     - ``fullscale`` prints ``v_start_mv``; rows ``function_tt`` and ``function``.
     - done
   * - DR-9
     - CPU time of CI about 34 min on 2 cores.
     - minor
     - One mismatch run per sample for both figures, short transients.
     - ``.ci/run`` prints its wall time.
     - done: ``.ci/run`` takes 1121 s on 8 cores, both configurations, the model bench (five corners) and the
       planted faults included

Review of the revised core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - CR-1
     - Open-loop gain under 62 dB at every 125 C corner by hand (58.6-59.6 dB); sinks near triode at ss_hot.
     - serious
     - Sink and source VDS rebalanced; the ss_hot corner still misses. Gain boosting is the planned fix.
     - ``openloop`` at every corner.
     - met: 69.7 dB worst (ss_hot)
   * - CR-2
     - Top PMOS cascode does not fit at 1.14 V and 125 C at the top of full scale.
     - serious
     - As DR-3.
     - ``headroom`` at any corner; ``step`` and ``fullscale`` at ss_hot.
     - met: gain 7.965 at ss_hot; top cascode margin 25.7 mV at ss_cold
   * - CR-3
     - Input pair gate leakage 27 pA at tt and up to 94 pA at ff_hot, not 10-15 pA; the pseudo-resistor budget cannot
       hold at ff.
     - serious
     - Leakage measured in the closed stage (28 and 117 pA); the pair's gate area is to be cut or its current
       cancelled.
     - ``pseudores`` prints ``i_gate_pa`` at every corner.
     - met: 13 um2 per side and a PMOS injector; net 0.5-12.7 pA
   * - CR-4
     - Output CM limit fails at ff, -40 C with 10/2 um branch devices (sigma 19 mV).
     - serious
     - Branch devices 40/4 um, sense and reference devices 2/3 um (about 0.09 V on the sense node), PMOS mirror
       80/2 um and cascoded.
     - ``mismatch``: ``output_cm`` at every corner.
     - met at every corner over 20 samples (PR-2)
   * - CR-5
     - Summing nodes cannot settle within the 10 us start-up: 1.55 ms small-signal time constant.
     - serious
     - A power-up precharge of the summing nodes; not built.
     - ``startup`` bench starts with the source CM already up; own row ``gain_after_startup``.
     - met: power-on reset; ready 0.15-1.68 us
   * - CR-6
     - Load per side is about 2.8 pF with the CM caps, not 2.45 pF.
     - minor
     - Noted for the model; the caps are now 0.8 pF each.
     - ``step`` and ``dmloop`` run with the caps in place.
     - noted

Cases worked from the plan and the specification
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - SC-1
     - Start-up with the source CM already at 0.70 V leaves the input pair off for milliseconds, and a symmetric
       netlist still passes the start-up row.
     - serious
     - Held: at 10 us a 37.5 mV step gives a gain of -0.02 to 4.9. A power-up precharge is needed.
     - ``startup`` with the source CM up from t = 0; own row ``gain_after_startup``.
     - met: gain_after_startup 7.965-7.981
   * - SC-2
     - A sustained full-scale signal pulls the summing nodes down by about 130 mV.
     - serious
     - Held at two corners: 46 mV at ss_hot and 58 mV at ff_cold against the 20 mV budget; 6 to 15 mV at the other
       three. Needs a near-linear pair and far less net leakage.
     - ``sustained`` bench (copies of the network at +-150 mV on the stage's operating point), own row
       ``sustained_shift``.
     - open: 88.8 mV worst (ss_hot) after three attempts (doc/attempts/), listed
   * - SC-3
     - Top headroom has no allowance for a +30 mV output CM error.
     - serious
     - Held at ss_hot: with the output CM 30 mV high the step gain falls to 7.775 (7.836 unshifted). At the other
       corners the shift costs at most 0.016 and the gain stays inside the limit. The top budget is to be redone with
       the gain-boosted cascode.
     - ``cmshift`` bench (30 mV in series with ``vcmref``), own row ``gain_cm_shifted`` at -30 and +30 mV.
     - met: 7.949 worst (ss_hot, +30 mV)

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - RV-1
     - ss_hot: an ideal booster on the PMOS cascodes gives gain 7.945 but 72 ns settling; a differential step moves
       the output CM by -4.3 and +1.9 mV, still moving at 200 ns, because the CM loop crosses over at 2.0-2.8 MHz.
     - serious
     - The CMFB now drives part of the PMOS sources at the fold nodes, where the error amplifier's output sits at
       the level of its own PMOS mirror; the sinks are fixed. CM crossover 4-8 MHz with 61-78 deg.
     - ``step`` prints ``cm_dev_mv``; ``cmloop`` prints ``ugf_mhz``; ``settling`` at ss_hot.
     - met: settling 48.1 ns at ss_hot (signoff run)
   * - RV-2
     - ff, 1.14 V, 125 C: A0 60.5 dB, step gain 7.870, sinks 2.5 mV into triode.
     - serious
     - Boosted PMOS cascodes; sinks at W/L 40.
     - Own rows ``gain_ff_low_supply``, ``dc_gain_ff_low_supply`` and ``settling_ff_low_supply``.
     - met: gain 7.959, 69.6 dB, 48.7 ns at ff, 1.14 V, 125 C
   * - RV-3
     - XMBC in triode at every hot corner (44 mV against 174 mV VDSAT at ff_hot); CM loop gain 51 dB; -10 mV CM
       error.
     - serious
     - The CMFB output now drives PMOS gates, so it sits one PMOS VSG below VDD like the mirror's diode, and the
       branch cascodes keep their VDS.
     - ``opcheck`` (replicas of every signal-path and CMFB device on the core's node voltages), own row
       ``idle_saturation_margin`` >= 30 mV; it prints the branch currents.
     - met: 31.9 mV worst (ss_cold); one crossing misses (20.2 mV, ss, 125 C, bcs), listed
   * - RV-4
     - ``pseudores`` reads the node's whole self-conductance; the closed-stage high-pass corner is 4.7 kHz at ff_cold.
     - serious
     - ``r_mohm`` is the pair's own resistance; the closed-stage corner is measured.
     - ``pseudores``; ``highpass`` bench and its row.
     - met: 142-671 Hz
   * - RV-5
     - References at other VDS than their mirrors: 21-25 uA for 20 uA, tail 641-926 uA.
     - serious
     - The PMOS references see the fold nodes' VSD through a cascode on vbpc; their NMOS feeds are cascoded; L = 1 um
       NMOS units; the master's VDS is brought near the tail's by a small series resistor.
     - ``opcheck`` prints ``i_tail_ua``, ``i_source_ua``, ``i_cmfb_source_ua``, ``i_output_ua`` at every corner.
     - met: tail 0.72-1.14 mA printed by opcheck
   * - RV-6
     - DM crossover 16 MHz at ss_hot; 1.23 of 3 mA used; 0.8 pF CM caps on each output.
     - serious
     - Tail 1.0 mA with a 13 um2 pair; DM crossover 30-43 MHz.
     - ``dmloop``; ``settling`` at every corner and crossing.
     - met: settling 34.8-48.1 ns
   * - RV-7
     - Pseudo-resistor current at 150 mV spreads 28-464 pA; ff_cold output drifts 0.14 % from 60 to 200 ns.
     - serious
     - Pseudo-resistor bias from the bench current (``ipr``).
     - ``pseudores`` at every corner, ``settling`` at ff_cold, ``sustained_shift``.
     - met: settling 34.8 ns at ff_cold; sustained_shift open, listed

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - RR-1
     - The output branch is the difference of 750 uA sources and half the tail; over the corners it runs 95-187 uA
       and the CMFB-driven sink part would have to carry -46 to +87 uA, cutting off at ff, 125 C.
     - serious
     - The CMFB drives PMOS sources in parallel with the fixed ones (65-170 uA over the corners); all sinks are fixed.
     - ``opcheck`` prints ``i_cmfb_source_ua``; ``output_cm`` over mismatch.
     - met: CMFB sources 42-192 uA over the corners (schematic opcheck)
   * - RR-2
     - vbic = vcm + 0.2 V leaves the input device 4-8 mV of margin at 125 C.
     - minor
     - vbic 0.25 V above the tail (17 kohm, 11 uA).
     - ``opcheck``.
     - met: idle margin 31.9 mV or more at the corners
   * - RR-3
     - The tail cannot have 50 mV of margin at ss_cold (136 mV available); 20 mV at ss_hot with 800/1 um.
     - minor
     - Tail 1000/1 um at 1.0 mA; the margin is held to the 30 mV row.
     - ``opcheck``; stretch row ``tail_headroom``.
     - met: tail 1280/1 um, 31.9 mV at ss_cold
   * - RR-4
     - M3 near triode at 125 C with 0.18 V of VSD; the top of full scale cannot hold M3 and M5 both saturated at
       1.14 V and 125 C.
     - serious
     - M3 at W/L 67 per unit; fold reference 8 kohm x 20 uA; M5 runs in triode at the top of full scale and the
       booster holds the fold node.
     - ``gain``, ``gain_cm_shifted`` at ss_hot; ``opcheck``.
     - met: gain 7.965 at ss_hot; crossing ss, 125 C, bcs misses the idle margin (20.2 mV), listed after three
       fold-reference attempts (doc/attempts/fold_reference_1.md to _3.md)
   * - RR-5
     - R_up at the top of full scale with a 30-40 dB booster is 0.16-0.5 Mohm at ss, 125 C, not 5 Mohm.
     - minor
     - Budget corrected; the gain rows are simulated at 0.85 V and, with the output CM 30 mV high, at 0.88 V.
     - ``gain``, ``gain_cm_shifted``.
     - met: gain_cm_shifted 7.949 worst
   * - RR-6
     - Input-pair gm is 7.5 mS at tt, not 10 mS.
     - minor
     - Noted; A0 simulated 68-72 dB over the corners.
     - ``openloop``.
     - noted: A0 69.7-72.7 dB
   * - RR-7
     - The booster's PMOS tail is out of saturation at 125 C with a wide follower.
     - minor
     - Followers 0.5/1 um (about 0.53 V of shift).
     - ``opcheck`` (its replicas include the booster tails XBTN and XBTP).
     - met: every replicated device keeps 31.9 mV or more at idle; the booster loop itself is judged by
       ``boostloop`` (60.3 deg or more)
   * - RR-8
     - 12 um2 of input gate leaks 59-63 pA at ff, 125 C; a VDD-gated injector does not track it (cold/hot 0.22
       against 0.75, +64 % from 1.14 to 1.26 V).
     - serious
     - See the feedback network; the net current into each summing node is printed.
     - ``pseudores`` prints ``i_net_pa``.
     - met: PMOS gate injector, net 0.5-12.7 pA
   * - RR-9
     - A 1-5 us power-on pulse that starts when its devices conduct ends before a 100 us VDD ramp has brought the
       core up.
     - serious
     - The pulse is released only above about 1.0 V of VDD, then self-timed.
     - ``por`` bench at VDD ramps of 1 us and 100 us.
     - met: release above 0.80 V on a 100 us ramp; gain_after_slow_startup met

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - RA-1
     - 100 us VDD ramp at ss, -40 C: below about 0.95 V neither the reset switch nor the pair conducts, and a summing
       node released at 0.94 V with a fixed input CM lags 191 mV at 100 us, recovering at 12.5 mV/ms.
     - serious
     - In the stage the pulse at ss, -40 C releases at VDD 1.13 V, and the reset switch ties each summing node to
       its output until then. The whole stage is simulated on the 100 us ramp.
     - Own row ``gain_after_slow_startup`` (``startup`` with ``tramp`` = 100 us) at every corner.
     - met: gain_after_slow_startup 7.919-7.979
   * - RA-2
     - The detector's trip follows rhigh against rppd: 1 + Rh/Rl moves -30 % to +29 % over the resistor corners and
       temperature, so a 0.90 V trip could reach 1.16 V (no release at 1.14 V) or 0.63 V.
     - serious
     - The detector's own current also follows rhigh and cancels most of it (doc/failures.md): simulated release
       on the 100 us ramp at 0.80 V (ff, 125 C) to 1.135 V (ss, -40 C, where the trip is about 1.08 V) over the five
       corners and the four crossings. The sf and fs corners and 100 fixed-seed mismatch samples at the two ends
       are run by ``make por-trip`` (doc/por_trip.md): trip 0.756 to 1.095 V, 44.7 mV under 1.14 V at worst.
     - ``por`` bench, rows ``por_release_1us``, ``por_held_*``, ``por_release_vdd_100us``; crossings; ``make por-trip``.
     - met: 0 of 425 runs miss; the lowest release is 0.7822 V against 0.78 V (ff, 125 C, 1.14 V, sample 50)
   * - RA-3
     - The injector's current rises with temperature while the pair's falls, and p+ junctions on the node leak at
       125 C: the summing node sits 52-121 mV above the output CM at 125 C in the reviewer's deck.
     - minor
     - In the stage the pair carries 0.5 to 13 pA net, and the summing node sits 21 to 23 mV from its output at
       125 C (pseudores ``v_across_mv``) with the leakage-tracking replica; the input pair and tail keep at least
       30 mV of saturation margin there.
     - ``pseudores``; ``opcheck`` (``idle_saturation_margin``); gain rows at every corner.
     - met: 20.7 mV (ss_hot) and 22.6 mV (ff_hot); margins and gain rows met
   * - RA-4
     - A 10 % difference in replica current between the sides moves the summing-node drop by 11-14 mV at 125 C:
       an estimated 35 mV of differential output offset at 3 sigma.
     - minor
     - The specification sets no offset limit; the offset over the 20 fixed-seed samples is printed.
     - ``mismatch`` prints ``vod_offset_mv`` at every corner.
     - met: own row ``offset`` within +-20 mV over 20 samples at every corner (PR-1)
   * - RA-5
     - 0.15/20 um sink devices are outside the model's fitted L range (0.13 to 10 um).
     - minor
     - Every device now has L of 10 um or less: sink line 0.15/10 um, start-up trickle 0.15/10 um, the power-on
       detector two 0.5/9 um in series.
     - netlists.
     - done

Review of the corners, the drawn core and the model
---------------------------------------------------

The landed netlists, benches and logs were read; the step bench ran with 20 fixed-seed samples at every corner on
the extracted core. PR-7 concerns the programmable gain, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - PR-1
     - Under mismatch at ss_hot, 10 of 20 samples settle in 61 to 104 ns and one reads a gain of 7.848; the idle
       differential output there is -53 to +81 mV, from each summing node's leakage times a 1.6 to 4.9 Gohm
       pseudo-resistor, unlike between the sides; a +80 mV offset alone gives 7.865 and 93 ns.
     - serious
     - Replica current with a part that follows the midpoint's junction leakage, the midpoint copy at four times
       the area, and the output CM 10 to 20 mV under 0.614 VDD at 125 C (the CM reference's tap falls with temperature) for room at
       the top of full scale at 125 C, slow
       (doc/failures.md: summing-node drops, settling at the top of full scale).
     - Own rows ``gain_mismatch``, ``settling_mismatch`` (step, 20 samples, every corner) and ``offset``
       (mismatch, 20 samples, every corner, +-20 mV).
     - met: gain_mismatch, settling_mismatch and offset at every corner over 20 samples (results table); ss_hot 45.4 to 55.3 ns (step, 20 samples)
   * - PR-2
     - output_cm 31.7 mV at ff_cold sample 19, sigma 13.1 mV there: the error amplifier's branch current moves
       2.7 % for 36 mV of output CM, so 1 % of mirror mismatch gives about 13 mV.
     - serious
     - CMFB error amplifier with an rppd replica of the sense drop, larger branch devices and mirror, 0.59 pF CM
       caps (doc/architecture.md, Revision 4).
     - ``output_cm`` (20 samples, every corner); ``make cm-spread`` (100 samples at ff_cold, outside CI,
       doc/cm_spread.md).
     - met: output_cm within 30 mV at every corner over 20 samples (results table); sigma 3.93 mV over 100 samples at ff_cold, -5.8 to +10.2 mV (doc/cm_spread.md)
   * - PR-3
     - The power-on detector trips at 1.06 to 1.095 V; at ss_cold a 70 mV dip of 1 us holds the reset for 5.0 us,
       and the reset ties each summing node to its output.
     - serious
     - The detector latches once released: an rppd hysteresis leg re-arms it at 0.53 to 0.75 V (doc/por_trip.md).
     - Own rows ``droop_no_reset`` and ``droop_gain`` (droop bench, 1.14 to 1.0 V for 1 and 10 us, every corner);
       ``por_rearm``, ``por_rearm_level``.
     - met: no reset and gain 7.960 to 7.978 after both droops at every corner; re-armed at 0.55 to 0.74 V
   * - PR-4
     - Ten runs took ngspice's transient operating point (openloop, opcheck, mismatch, cmshift, boostloop); an
       unsettled summing node counted in output_cm, psrr and offset; the configuration's comment said that rshunt
       cured it.
     - serious
     - Every deck bench's post step benches/direct_op.py voids the run's figures after a transient operating
       point; the comment is corrected; the benches nodeset the outputs as well as the summing nodes; a
       common-mode clamp in hakra_fbnet drives the pseudo-resistors harder when both outputs sit above both
       summing nodes, so that gmin stepping no longer stalls (doc/failures.md: DC solve stalling at slow and cold).
     - Every deck bench's own rows (a voided figure fails its row); tests/test_direct_op.py.
     - met: no transient operating point in any bench of the signoff run; the sustained bench sweeps from idle to +300 mV and to -150 mV
   * - PR-5
     - sustained_shift at ss_hot is common mode and upward; its differential part under mismatch, an offset that
       follows the signal's history, was not measured.
     - serious
     - The sustained bench prints each side's shift and their difference.
     - Own row ``sustained_differential`` (20 samples at ss_hot, ff_cold, ff_hot, at most 3 mV).
     - open: up to 81.3 mV (ff_cold) against 3 mV, listed; part of sustained_shift, out of reach
   * - PR-6
     - top_cascode_margin -10.3 mV at 1.14 V, slow, -40 C; the layout script was 836 lines, part of it a spacing
       and short check that DRC and LVS already make.
     - minor
     - Self-cascode fold reference that follows the sources' saturation voltage; the script only draws (597
       lines).
     - ``top_cascode_margin`` (headroom bench); the core's drc and lvs.
     - met: top_cascode_margin 25.8 mV at ss_cold; the script draws only
   * - PR-7
     - Programmable gain: switch leakage on the summing nodes, unused units, their plates and overlapping controls.
     - serious
     - Not built yet; on signoff/pending as ``programmable_gain``.
     - Own rows per gain, to come with the gain-select logic.
     - open, listed
   * - PR-8
     - Start-up diode across each pseudo-resistor conducted within full scale: 134 ns after a hold, 183 ns after
       a slow ramp (ff_hot).
     - serious
     - Removed; detector-gated kick and start-up window instead.
     - ``settling_after_hold``, ``settling_after_powerup``, ``pseudo_resistor_full_scale``; fault
       ``startup_diode_across_pair``
     - met: 43.9 and 51.0 ns worst (ss_hot)

Review of revision 4
--------------------

The revision's plan (doc/architecture.md, Revision 4) was reviewed before it was built, from the specification and
the plan alone, with concrete cases run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - RV4-1
     - A constant replica current 1.25 times the old one takes ss_cold to 634 Mohm and still leaves +19 mV of
       offset at ss_hot over 20 samples: a constant current cannot hold R at -40 C and the offset at 125 C.
     - serious
     - The replica line adds the leakage of dummy p+ diffusions in a well on VDD, femtoamperes at -40 C.
     - ``pseudo_resistor`` at every corner; ``offset`` (20 samples).
     - met: pseudo_resistor 787 Mohm worst (ff_hot); offset within +-20 mV
   * - RV4-2
     - Sense devices at L = 10 um would need W = 5.2 um, 0.61 pF per output, and take the CM loop to 14 to 39 deg.
     - serious
     - Sense and reference devices 1.5/5.7 um with an rppd replica of their drop; CM caps 0.59 pF.
     - ``pm_cmfb``; ``output_cm``.
     - met: pm_cmfb 59.0 deg worst (ss_cold)
   * - RV4-3
     - The self-cascode fold reference's PMOS feed left plain: its VDS rises to 0.61 to 0.91 V, the fixed sources
       rise to 522 uA at ss_cold and the CMFB sources turn off.
     - serious
     - The feed keeps its cascode.
     - ``opcheck`` (``idle_saturation_margin``; it prints the source currents).
     - met: idle_saturation_margin 31.9 mV worst (ss_cold); one crossing misses (20.2 mV), listed
   * - RV4-4
     - The stage's DC solve falls back in 8 to 10 of 100 op runs, from the feedback network: with an ideal
       1 Gohm resistor per pair every run solves directly.
     - serious
     - As PR-4: the common-mode clamp in hakra_fbnet.
     - Every deck bench (direct_op.py post step).
     - met: as PR-4
   * - RV4-5
     - The added samples and benches add about 55 CPU-min to a run of about 40 CPU-min; CI must stay within
       30 minutes.
     - minor
     - The whole ``signoff run`` is timed.
     - ``.ci/run`` prints its wall time.
     - met: ``.ci/run`` 1121 s on 8 cores on a clean clone (2026-12-26), both configurations with every sample
