Design review
=============

The design under review is the inductorless, single-ended, gm-boosted
common-gate LNA for 0.46 to 2.2 GHz on IHP SG13G2 at 1.2 V, with three load
modes in 6 dB steps, and the mode control that drives its load switches from
the 3.3 V domain. The LNA is sized in ``designs/lna/sizing.py``, laid out
whole and signed off on its extracted netlist at the five locked corners
(doc/lna.md). The mode control is not built yet, so a case that needs it is
still open and is named by its row in ``signoff/pending``. Every LNA figure of
the first three tables comes from ``signoff run signoff/lna.toml`` on the
schematic of doc/lna.md, and every figure of cases 16 to 22 from the same
command on the extracted netlist at commit 9b92464, unless the covering cell
names another run.

Review of the architecture
--------------------------

The figures in this table come from small ngspice decks on the SG13G2 models,
with device sizes matched to the currents of the plan, and not from the design
of the project. The architecture was changed as each fix states (the
architecture, sections The LNA, Mode control and Flow and budgets), and no
limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - When A is the intrinsic gain of the inverter, it is 15 to 16.5 at low
       frequency with a pole near 0.5 to 0.9 GHz. Rin drops to 13 to 19 ohm
       and S11 at tt is only -5.9 to -6.9 dB. Moving ITUNE from 4 to 20 uA
       shifts A only from 17.2 to 16.0.
     - high
     - RA runs from the inverter output to an AC-grounded node held at the
       DC level of that output. This sets A near 5, flat beyond 6 GHz, and
       ITUNE then tunes A through GM.
     - ``s11/schematic`` holds at every corner and mode, worst -12.43 dB at
       ff_cold in low gain (-16.75 dB at tt, -17.85 dB at ss_hot).
       ``studies/lna_boost.sh`` gives A at tt of 8.15, 7.53 and 6.04 at 0.46,
       1 and 2.2 GHz, and ITUNE from 4 to 20 uA moves A at 1 GHz from 5.69 to
       8.86. A is higher than the planned 5 and its pole lies near 3 GHz, not
       above 6 GHz (doc/lna.md). The row ``s11`` itself stays pending as
       ``lna:spec:s11`` until the layout exists.
   * - 2
     - With 0.6 mA in the inverter (GM of 12 mS), NF at 1 GHz is 5.1 to
       5.3 dB at tt and 6.4 dB at ss_hot, and the inverter gives 67 to 80 %
       of the added noise. At 1.2 mA with 160/240 um devices, NF at ss_hot is
       still 4.35 dB and power at ff_cold reaches 2.46 mW.
     - high
     - The inverter carries 1.0 to 1.3 mA with devices near gm/Id 15 and a
       GM of 25 mS or more. NF at ss_hot and power at ff_cold are sized
       together before any layout is drawn.
     - ``nf/schematic`` holds with 3.84 dB at ss_hot, where the noise bench
       prints MP 36 %, MN 22 %, M1 18 %, RD 4 % and RA 3 % of the output
       noise. ``power/schematic`` holds with 2.18 mW at ff_cold. The inverter
       carries 1.34 mA at tt and 1.16 mA at ss_hot, with a GM of 34.7 mS at
       tt. Over mismatch both hold too (``nf_mc`` 3.89 dB, ``power_mc``
       2.30 mW), see case 1 of the second review.
   * - 3
     - Equation (4) of the LNA paper (A wideband sub-6GHz continuously
       tunable gm-boosted CG Low Noise Amplifier in 28 nm FD-SOI CMOS
       technology, Section III.A), as printed, predicts 0.4 to 1.4 dB for
       small-signal values at which ngspice gives 4.5 to 5.3 dB. It divides
       the inverter term by about 4 and makes the RD term smaller than
       Rs/RD, which is the least that a shunt input resistor adds.
     - high
     - ``designs/lna/hand.py`` holds the printed form and a derived form.
       The derived form is compared term by term with the noise
       contributions of ngspice, and the study report states which form
       holds.
     - ``studies/lna_hand.py`` at tt in high gain (doc/hand_analysis.md).
       The printed (4) gives 0.57 dB against 2.95 dB from ngspice and fails
       the 1 dB tolerance. The derived form gives 2.66 dB and holds. Its rd,
       inverter and ra terms agree with the noise contributions of ngspice
       within 3 %, and its m1 and rl terms are 38 % and 25 % low, for the
       input admittance of the coupling paths that the form leaves out.
   * - 4
     - RFOUT carries 117 to 150 fF from devices, wire and off switches, and
       the output resistance of M1 (4.1 to 4.9 kohm) pulls R1 down. Gain at
       the band edge is 18.05 dB at tt and 15.9 dB at ss_hot, and no value
       of RA meets both S11 and 20 dB at 2.2 GHz.
     - high
     - A cascode raises the output resistance well above R1. R1 is near
       1 kohm and the output node is held below 100 fF. The binding gain row
       is taken at 1 GHz, where NF is taken, and the band-wide gain is the
       stretch row ``gain_band``.
     - ``gain/schematic`` holds with 24.78 dB at ss_hot. The stretch row
       ``gain_band`` is missed at every corner but ff_cold, 16.96 dB at
       ss_hot. The cascode keeps an output resistance of 98 kohm at tt
       (doc/hand_analysis.md), and RFOUT holds 116 fF with cload in high
       gain. The fixed branch is 2.07 kohm, above the planned 1 kohm, for the
       noise of the load (doc/lna.md). The row stays pending as ``lna:spec:gain`` until
       the layout exists, and RFOUT must be held again after extraction.
   * - 4a
     - ``gain_band``, now binding, gave 11.84 dB at ss_hot after extraction,
       as the boost halves by 2.2 GHz.
     - high
     - Strings of 1 um segments give 13.60 dB, out of reach at this power
       (doc/lna.md, Gain over the band).
     - ``gain_band``, ``studies/lna_band_gain.sh``
   * - 5
     - With branches of exactly R1 and R1/2, ``step_hm`` at 1 GHz is 4.6 to
       5.6 dB with ideal switches and 3.1 to 4.9 dB with real PMOS switches,
       at every corner. Narrow switches lose to on-resistance (2.0 to
       2.6 kohm um) and wide ones to off capacitance (0.5 to 0.58 fF/um).
     - high
     - Branch values are taken from simulation so that the output impedance
       at 1 GHz halves from mode to mode. The on-resistance at ss_hot, the
       off capacitance, the output resistance and the output pole are all
       included.
     - ``step_hm/schematic`` holds from 5.75 to 6.43 dB and
       ``step_ml/schematic`` from 5.87 to 6.41 dB over the five corners. The
       30-sample rows at tt hold from 6.12 to 6.16 dB and from 6.12 to
       6.17 dB. The branches were set by simulation for the whole band: the
       fixed branch of six segments, branch 1 of two strings of ten behind a
       32 um switch, branch 2 of two strings of five behind a 28 um switch,
       and a MIM across each switched string (doc/lna.md).
   * - 6
     - An ngspice port or a 50 ohm source on RFIN is a DC path to ground.
       RFIN falls from 0.14 to 0.04 V, the M1 current triples (1.04 mA at
       tt, 1.29 mA at ff_cold) and power reaches 2.57 mW. Every RF figure
       would then be taken at the wrong bias.
     - high
     - Every RF bench reaches RFIN, and RFOUT where a port is placed there,
       through an ideal DC block that stands for the off-chip coupling
       required by the datasheet. Each bench prints the M1 current.
     - ``tests/test_lna.py`` runs the op and sp benches on the schematic at
       tt and holds their M1 currents within 1 % (both 190.6 uA), and checks
       that every RF bench reaches RFIN through ``cblock``. RFIN sits at
       0.20 V at tt.
   * - 7
     - With Rin near 36 to 40 ohm, halving M1 moves Rin toward 50 ohm and
       improves S11 from -15.8 to -22.8 dB. The required fault then cannot
       fail ``spec:s11``.
     - medium
     - Rin is placed between 50 and 70 ohm, with the current density of M1
       set by its replica. The fault is tried on the schematic in the hand
       analysis step. The design point is chosen on its merits, and a fault
       that escapes stays a listed miss.
     - The ``[[fault]]`` entry ``m1_half_width`` with
       ``fails = "spec:s11"``, pending as ``lna:faults:m1_half_width`` until
       the layout exists. Run once on the schematic with ``signoff sim
       signoff/lna.toml sp --schematic`` on a patched copy at commit
       2223248: S11 passes -10 dB at every corner and mode, worst -13.80 dB
       at ff_cold in high gain (-15.56 dB at tt). The fault escapes. The design point has Rin
       near 40 ohm at tt and 30 ohm at ff_cold, below the planned 50 to
       70 ohm, because NF at ss_hot needs the higher input transconductance.
       It stays a listed miss.
   * - 8
     - At ff_cold (1.26 V and 3.6 V) the gate-drain overlap of a pull-down
       lifts the thin-oxide latch node to 1.34 V with 100 ps edges, and to
       1.46 V with 50 ps edges and 4 um pull-downs. The limit of
       ``lv_stress`` is 1.32 V.
     - medium
     - A thick-oxide cascode is placed between each pull-down and its latch
       node. The input edge ``tedge`` (100 ps) is a locked corner
       parameter.
     - The modectl row ``lv_stress`` at ff_cold. Not run, because the mode
       control is not built. Pending as ``modectl:spec:*`` and
       ``unbuilt:modectl:schematic``.
   * - 9
     - Low-gain mode changes only RL, so M1 cuts off near 13 mV at RFIN
       (about -27 dBm). P1dB and IIP3 in that mode fall about 10 dB short of
       their stretch rows.
     - medium
     - No fix, because both are stretch rows and are reported as measured.
       The known remedy is a switched replica ratio with a matching RD, or a
       lower A through ITUNE in low gain.
     - The compression and two-tone benches in low gain, compared with the
       estimate of bias current over gm1(1+A). Not run, because these
       benches are not built. Pending as ``unbuilt:lna:linearity``.
   * - 10
     - A 300 ns two-tone transient took 44 s on the schematic at ss_hot. On
       extracted netlists at five corners, with a compression sweep as well,
       the linearity benches alone could take more than 20 minutes.
     - low
     - The linearity rows run at tt, ss_hot and ff_cold only, and their run
       time is measured when they are built.
     - The CI time of the lna run, which CI will print once that run exists.
       Pending as ``unbuilt:lna:linearity``.

The same decks found no fault in the headroom at 1.14 V, where M1 keeps more
than 0.8 V of VDS. The trip point of the thick-oxide input inverter lies
between 1.15 and 1.95 V at every corner and for Wp/Wn from 1 to 4, except one
case of 2.01 V at sf, 3.6 V, 85 C with Wp/Wn of 4. Note that this case is
above the 2.0 V limit of ``trip_rise``. It lies outside the locked corners and
is left to the crossing study of the mode control
(``unbuilt:modectl:study:crossings``). The bias nodes have a single DC
solution, thin-oxide leakage at the locked corners gave no failure, the area
of about 2.9 pF of coupling MIM fits, and the layer and rule files of the kit
showed no fault. K and Δ, a mode change as a transient, and the behaviour of
the project scripts under missing or garbled input were not covered.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification, with
nothing simulated. The arithmetic of each was redone by hand, and each holds for the
plan. In case 1 the kit's mismatch table gives 3.9 mV um for the threshold of
sg13_lv_nmos, so a copy of 0.6 um by 0.13 um has a sigma of 14 mV, or 21 % of
inverter current at gm/Id 15, which is worse than the case assumes. In case 2
the medium-gain branch of 458 ohm gives steps of 6.6 dB at 0.46 GHz, 6.0 dB at
1 GHz and 4.3 dB at 2.2 GHz. In case 3 neither the text nor the pin table of
the mode control states a polarity.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - Mismatch in the bias mirrors moves power, NF and S11, but Monte Carlo
       is planned only for the mode steps, where this error cancels. With
       ITUNE at 10 uA and 1.0 to 1.3 mA in the inverter, the diode-connected
       copy of Mn is 1/100 to 1/130 of Mn. For Mn near 70 um wide at minimum
       length the copy is about 0.6 um wide, with a Vth sigma near 10 mV,
       which at gm/Id 15 gives a 15 % sigma of inverter current. Nominal
       power at ff_cold is 1.5 mA x 1.1 x 1.26 V = 2.08 mW, and a +2 sigma
       die adds about 0.45 mW, which is above 2.4 mW. A -2 sigma die loses
       GM and A, so NF, gain and S11 get worse.
     - high
     - The LNA configuration will add Monte Carlo rows of the project for
       power, NF, S11 and gain at ss_hot and ff_cold, with 30 samples and
       fixed seeds. The bias copy of the inverter is fed through an
       intermediate mirror whose devices are sized to meet these rows.
     - The four rows are in ``signoff/lna.toml`` and hold on the schematic
       at ss_hot and ff_cold: power_mc 2.30 mW (ff_cold), nf_mc 3.89 dB
       (ss_hot), s11_mc -12.02 dB (ff_cold) and gain_mc 24.50 dB (ss_hot).
       With the former copy (one diode of 1.1 um, 1/109 of MN) power_mc
       reached 2.75 mW and nf_mc 4.24 dB. ``studies/lna_mismatch.py``
       measures a sigma of inverter current of 13.0 % over 30 samples at tt
       for that copy, against 13.1 % from the kit's mismatch model
       (threshold, mobility and length terms). The mend is at the copy
       rather than through an intermediate mirror: seven devices of MN's
       finger in series (9.1 um2 of gate) carry ITUNE with no added current,
       and give 3.2 % measured against 3.5 % estimated, of which 2.6 % is
       the length term of MN itself. Each row stays pending until the layout
       exists.
   * - 2
     - The mode steps are held only at 1 GHz and can leave 6 ± 1 dB at the
       top of the band. With R1 of 1 kohm and an output pole at 2 GHz
       (80 fF), branches that halve the output impedance at 1 GHz give a
       medium-gain load of about 459 ohm and a step of 6.0 dB at 1 GHz. At
       2.2 GHz the capacitive admittance is 1.1 mS, the total admittance is
       1.49 mS in high gain and 2.44 mS in medium gain, and the step falls
       to 4.3 dB, below 5 dB.
     - high
     - The steps bench will print the smallest and the largest step of each
       pair of modes from 0.46 to 2.2 GHz. Rows of the project hold both to
       5 to 7 dB, so the output pole and the branch values must be chosen
       for the whole band.
     - The steps bench prints both rows' figures through
       ``benches/lna/bandsteps.py``. With the former branches the high to
       medium step ran from 7.59 dB at 0.46 GHz to 3.12 dB at 2.2 GHz at tt.
       Each switched branch now carries a MIM across its string, so that the
       three modes have the same R times C. step_hm_band holds from 5.58 to
       6.61 dB and step_ml_band from 5.71 to 6.45 dB over the five corners,
       and from 5.57 to 6.52 dB and 5.81 to 6.36 dB at the eight corner
       crossings of ``studies/lna_crossings.sh`` (doc/lna.md). Both rows stay
       pending until the layout exists.
   * - 3
     - The polarity from the 3.3 V controls to SEL1 and SEL2 is neither
       stated nor tested. The branch switches are on when SEL is 0, so low
       gain needs SEL1 = SEL2 = 0. An inverting channel driven with 0,0 for
       low gain puts both SEL outputs at VDD and leaves the LNA in high gain,
       12 dB too high. The trip and delay rows pass with either polarity.
     - medium
     - SEL1 follows SEL1_3V3 and SEL2 follows SEL2_3V3 without inversion,
       with the codes of the table below. The dc bench will print a
       polarity figure for each channel, which fails when an output has the
       wrong level for its input.
     - Not run, because the mode control is not built. Pending as
       ``modectl:spec:polarity``.

The rows named in this table are rows of the project's own. Those of the LNA
are defined in ``signoff/lna.toml``, and ``polarity`` will be defined in the
mode control configuration, which is not written yet.

The 3.3 V code of each mode is given below. At the inputs, 1 is 3.3 V and 0
is 0 V. A SEL output at VDD turns its branch switch off.

.. list-table::
   :header-rows: 1

   * - Mode
     - ``mode``
     - SEL1_3V3
     - SEL2_3V3
     - SEL1
     - SEL2
     - Load
   * - high gain
     - 0
     - 1
     - 1
     - VDD
     - VDD
     - R1
   * - medium gain
     - 1
     - 0
     - 1
     - 0
     - VDD
     - R1/2
   * - low gain
     - 2
     - 0
     - 0
     - 0
     - 0
     - R1/4

Review of the first arrays
--------------------------

The tiles of the first landing were probed outside ``designs/tiles/``: a
random draw of array parameters through the kit's DRC and signoff's LVS, the
kit's own KLayout LVS deck on every tiles cell, and the library called as a
new user would call it. Each case was repaired in the array compiler before
the LNA's layout was begun. The figures of the tiles come from the run named
in doc/tiles.md.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 11
     - The PMOS mirror cells (mirror_pmos_w4_l2_4 and _8) held no NWell,
       which only the ringed top cell drew. Extracted alone, the array gave
       12 devices on floating bulks against the 3 of its subcircuit, and the
       kit's deck failed mirror_p4 and mirror_p8.
     - high
     - Every PMOS cell draws its own NWell, 0.31 um (NW.c) beyond its
       diffusion, or 0.62 um (NW.c1) for thick oxide. A folded PMOS
       transistor draws one NWell over all its rows.
     - ``test_every_pmos_array_holds_its_own_well`` in
       ``tests/test_arrays.py`` on every PMOS cell that the tiles place, down
       to top_join's mirror, and ``test_pmos_rows_share_one_well`` in
       ``tests/test_transistors.py``. signoff's LVS matches mirror_p4,
       mirror_p8, pair_pmin, pair_hvp4 and mos_p16r2 (doc/tiles.md). The
       kit's deck now fails mirror_p4 and mirror_p8 only on their source
       dummies (case 27).
   * - 12
     - A pair at w = 1.315 um failed M2.b (Metal2 space 0.21 um), because the
       lowest track sat 0.205 um above the bottom gate pin. 1.32 um passed.
     - medium
     - The track floor keeps the Metal2 space above a bottom gate pin
       (``least_width`` takes the larger of the via's need and the pin's),
       and 1.315 um is refused with the least width in the message.
     - pair_nmin and pair_pmin (1.32 um) are clean in the tiles DRC, and
       ``test_narrowest_pair_keeps_metal2_space`` and
       ``test_least_width_takes_the_larger_need`` checks each need as the
       larger in turn. The
       stack, which also has a bottom gate pin, uses the same floor
       (``test_stack_least_width_one_grid_step_below``).
   * - 13
     - Odd ratios were off centre. Ratio [3] gave MOUT1 MREF MOUT1 MOUT1, and
       [2, 3] put the reference one pitch left of the centre.
     - medium
     - Placement by finger, with each device's centroid offset kept in the
       cell's marks.
     - mirror_n3 and mirror_n23 in the mirror bench, whose outputs are within
       0.05 % at tt, ss_hot and ff_cold (mirror_ratio -0.076 % at worst over
       all outputs, at ff_cold), and ``test_mirror_centroids_on_the_row_centre``
       and ``test_mirror_that_cannot_be_centred_says_so``.
   * - 14
     - Both pair dummies sat on DA, so DA carried two more drain junctions
       than DB.
     - low
     - The pair uses the group order ABBA with its end fingers on S, so both
       drains see the same diffusion and the dummies touch only S.
     - ``test_pair_drains_see_the_same_junctions`` for NMOS and PMOS at 4 and
       8 fingers.
   * - 15
     - The kit's KLayout LVS deck reads MOS only from M lines, so the X form
       of ``write_spice`` gave it empty circuits.
     - low
     - A CDL form (``form="cdl"``) beside the X form, with M, R and C lines
       and the total width of each device.
     - ``test_both_forms_list_the_same_devices`` and
       ``test_cdl_sizes_are_total_width`` in ``tests/test_cdl.py``, and
       ``studies/kit_lvs.sh`` on every tile (doc/tiles.md).

Review of the layout plan and the sized schematic
-------------------------------------------------

This review set the layout part of the plan against the sized schematic, and
called the library for every device of the LNA as a new user would, with a
random draw of array parameters through DRC, LVS and the kit's own LVS deck.
Cases 16 to 23 concern the LNA's layout and its extracted benches. Cases 16
to 20 and 22 are answered in the table after the library's cases, by the
sign-off of the whole layout. Cases 21 and 23 concern the transient benches,
which are not built yet (``unbuilt:lna:linearity``). Cases 24 to 27 concern
the library and are answered below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 24
     - The library drew no single multi-finger transistor, no single
       resistor or string outside an RL bank, no stack of two devices sharing
       a node, no top-cell placement or paths, and no vias above Via1, so
       only the RL bank and the four MIM arrays of the LNA could be drawn.
     - high
     - ``transistor()`` folds one device into equal rows joined on Metal3,
       ``stack()`` draws two devices in series sharing a strip,
       ``resistor_string()`` draws strings of rppd segments with folding
       into columns, and ``olotiler.top`` places cells and runs paths between
       named pins through Via1 to TopVia1 (README, Library).
     - The tiles mos_n15r3 (3 rows), mos_p16r2 (2 rows), stack_m1mc (M1 and
       MC at their LNA sizes), string_rb (a bias resistor folded into 4
       columns), string_rdr (RDR's 20 in series) and top_join (every via
       level) are clean in DRC, LVS and extraction in ``signoff run
       signoff/tiles.toml`` and in ``make check-rules``.
       ``tests/test_transistors.py`` and ``tests/test_top.py`` hold the
       limits and the device-by-device netlist of a top cell. The LNA's
       blocks signed off alone are the next step.
   * - 25
     - ``ringed()`` given two arrays with ports on one net wrote that net
       into the netlist and drew no strap between them, so LVS would report
       the port open and a bench would simulate a wire that is not there.
     - high
     - ``ringed()`` raises a LayoutError naming the net and both arrays.
       Arrays that share a net are joined in the cell that places them, with
       ``path()``.
     - ``test_ring_refuses_a_net_shared_by_two_arrays`` in
       ``tests/test_arrays.py``. In top_join the outputs of two ringed
       mirrors share OUT and are joined by a Metal3 path, and signoff's LVS
       matches it. A copy with that path left out failed signoff's LVS with
       OUT open, in one run outside CI.
   * - 26
     - ``rl_bank`` at the least width of 0.5 um failed M2.b (end pins 0.15 um
       apart), gaps from 0.365 to 0.4 um failed pSD.b and EXTB.b, and gap =
       0.82 was refused by a rounding error although the README accepted it.
     - medium
     - The gap limits are worked out in nanometres from Gat.b, M1.b, pSD.b,
       EXTB.b, EXTB.c, Sal.b and Sal.d, which give 0.18 to 0.36 um or 0.82 um
       and more. Branch-end straps are at least the via's enclosure and the
       Metal2 area rule (0.29 um), not 0.7 um. The same limits hold for
       ``resistor_string()``.
     - rlbank_min (0.5 um) is clean in the tiles DRC. ``tests/test_resistors.py``
       refuses 0.175 and accepts 0.18, accepts 0.36 and refuses 0.365,
       refuses 0.4 and 0.815, accepts 0.82, refuses w = 0.495, and checks
       the limits with the implant margin wider than Sal.c as well. Banks at
       15 gaps from 0.175 to 0.82 um, drawn with the check turned off, were
       run once through the kit's deck outside CI, and its failing rules
       agreed with the limits at every gap. The straps of rlbank_s4 and
       rlbank_p3 became shorter, and their extracted R1 and ratios were
       unchanged to four digits.
   * - 27
     - doc/tiles.md said that pairs match the kit's own LVS deck, which fails
       every pair whose S is tied to the ring, and named two unmatched
       dummies in stack_n where four are.
     - low
     - doc/tiles.md states the condition exactly: the deck fails a cell
       whose dummies have every terminal on one net, which a pair's dummies
       do when S is the ring's net.
     - ``studies/kit_lvs.sh`` on every tile, with pair_n4s (a pair with S on
       the ring) added as a tile. Its run is tabled in doc/tiles.md.

The LNA's layout answers cases 16 to 20 and 22. A case whose row is still
missed after extraction keeps that row in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 16
     - Every LNA bench read ``@n.xdut.xm1...[ids]`` or
       ``onoise_n.xdut.xm1...``. On an extracted netlist the devices are
       renumbered, ngspice stops with "no such device", and signoff voids the
       run, so every row and the gain fault would fail after extraction.
     - high
     - The sign-off decks print only figures of the pins and of VA, which the
       top cell labels as a probe that adds no port. The device figures moved
       to ``studies/lna_devices.sh`` on the flat schematic
       (``build/lna/lna_sizing.spice``).
     - Every bench of the extracted sign-off ran at every corner and sample
       without a voided run. ``test_signoff_benches_probe_only_pins_and_va``
       and ``test_op_and_sp_benches_agree_on_rfin`` in ``tests/test_lna.py``.
   * - 17
     - 50 fF added at RFOUT took step_hm at 1 GHz to 4.42 to 4.60 dB at every
       corner, while the schematic's node already held 81 fF.
     - high
     - RFOUT's budget is 15 fF, held by the row ``rfout_cap``. MC's drain
       lies 8.6 um from the bank's OUT, joined by one Metal3 strap, and the
       load keeps equal R times C in every mode.
     - ``rfout_cap`` is 23.6 fF, 20.3 fF of it from the load and 2.6 fF from
       the stage, and step_hm is 4.76 dB at ss_hot (5.14 dB at tt). Both are
       listed. The output pole gives 18.0 fF (doc/lna.md, Parasitic budget).
   * - 18
     - 2 ohm between the RFIN pin and the CN and CP taps took NF at ss_hot
       from 3.863 to 3.996 dB, 2.4 ohm in each inverter rail reached 4 dB,
       and the sign-off extracted capacitance alone.
     - high
     - Budgets of 0.5 ohm for the RFIN feed and each inverter rail, held by
       the rows ``rfin_feed_cn``, ``rfin_feed_cp``, ``rail_vdd`` and
       ``rail_vss``, and extraction with wire resistance. Each supply is
       labelled once, on the inverter's bus.
     - The four rows are met with 0.134, 0.041, 0.234 and 0.448 ohm.
       ``nf`` is 4.555 dB at ss_hot and listed, because VA's capacitance and
       M1's source path (``va_cap`` 124.0 fF, ``m1_source`` 17.4 ohm, both
       listed) are not yet within budget.
   * - 19
     - A five-segment string rejoined one segment shorter moved the steps by
       0.2 to 0.5 dB and stayed inside 5 to 7 dB at every corner.
     - medium
     - ``rl_segment_missing`` leaves RL1_0_4 undrawn so that its string is
       open, and ``rl_segment_rejoined`` straps it across so that the string
       is one segment shorter and joined. Both name ``spec:step_hm_mc``,
       because step_hm is missed at ss_hot without a fault.
     - ``rl_segment_missing`` is caught with step_hm_mc at 4.745 dB at worst,
       against 5.114 dB without it. ``rl_segment_rejoined`` escapes with
       5.150 dB and is listed as ``lna:faults:rl_segment_rejoined``
       (doc/lna.md, Faults).
   * - 20
     - With the high-gain pole near 1.2 GHz, step_hm was 7.6 to 7.8 dB at
       0.46 GHz and 3.0 to 3.2 dB at 2.2 GHz at every corner.
     - medium
     - Equal R times C in every mode, each switched branch with a MIM from
       RFOUT to its switch node (doc/lna.md, Circuit).
     - On the placed schematic step_hm_band and step_ml_band hold from 5.52 to
       6.54 dB. After extraction they are 4.31 and 4.08 dB at ss_hot, at
       2.2 GHz, and are listed with ``rfout_cap``.
   * - 22
     - The switch MS2 was 250 ohm at tt, 42 % of branch 2, and step_ml spread
       from 5.60 to 6.66 dB over the corners while step_hm spread 0.15 dB.
     - medium
     - The switches and their branches are sized together at ss_hot and
       ff_cold, with the off switches' drain capacitance on RFOUT counted.
     - On the placed schematic step_ml spreads from 5.85 to 6.39 dB over the
       corners. After extraction it spreads from 4.86 dB (ss_hot) to 5.39 dB
       (ff_cold) and is listed with step_hm.


Review of the signed-off blocks and the changed plan
----------------------------------------------------

The blocks were extracted one by one and joined in place of their schematic
parts, and the changed plan was run with lumped parasitics and an ideal
cascode gate source at every locked corner and crossing. Cases 28 to 31 and
33 and 34 concern the blocks' parasitics and the library, and are open in
``signoff/pending`` or not yet taken up. Cases 32, 35, 36 and 37 concern the
schematic's margins for its layout and are answered below, by the runs of
doc/lna.md at commit d304cb9, and by its headroom run at commit 80ab08c for
cases 32 and 35.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 32
     - The cascode MC, with its gate on VDD, sat 3 mV short of saturation at
       ff_cold in high gain and 85 mV short at the crossing ff, 1.14 V,
       85 C, wcs, 11 uA.
     - medium
     - MC's gate is on VC, half of VDD plus a gate-source drop, from RCA,
       MCA, MCB and RCB in the bias block, decoupled by CC (doc/lna.md,
       Circuit). The bias block's layout, its DRC and LVS and the device
       list follow.
     - ``studies/lna_headroom.sh``: every margin of M1, MC, MN and MP is at
       least 87.2 mV at the locked corners and above zero at every crossing
       in every mode (doc/lna.md, Headroom). ``tests/test_lna_headroom.py``
       fails the former sizing's figures
       (``tests/cases/lna_headroom_gate_on_vdd.txt``). No high-gain
       compression figure exists yet (``unbuilt:lna:linearity``).
   * - 35
     - No gate bias keeps M1 and MC 50 mV inside saturation at the crossing
       ff, 1.14 V, 85 C with 11 uA references in high gain, because RL drops
       0.48 V there.
     - high
     - None yet. The crossing is held above zero, as the plan asks, and
       50 mV there needs headroom from RL or RD, which the NF and S11 rows
       leave little of. A longer RD took M1 out of saturation at the
       crossing ss_wcs_hi (doc/lna.md, Room in NF at ss_hot).
     - ``studies/lna_headroom.sh`` gives M1 35.0 mV and MC 12.6 mV there,
       listed in doc/lna.md, Headroom.
   * - 36
     - With every parasitic budget at its limit, nf_mc failed at 4.020 dB
       at ss_hot, and the schematic left no room for the 0.124 dB that the
       budgets cost together.
     - high
     - The schematic wins the room first. Larger coupling arrays raise the
       boost without added noise, M1 at 1.8 um fingers buys back S11 at
       ff_cold, and RD, RCA and MC are set for the crossings' headroom.
       Six candidates are recorded in doc/lna.md.
     - nf_mc on the flat schematic is 3.770 dB (was 3.895 dB), and on
       the placed schematic 3.851 dB (was 3.978 dB), with power_mc at
       2.303 mW. After extraction nf_mc is 4.460 dB and
       stays listed until the blocks are within their budgets.
   * - 37
     - A cascode gate fixed from VSS cannot hold both ends: ss_hot needs it
       at most 1.007 V and ff_cold at least 1.055 V.
     - medium
     - VC follows VDD with a slope of about one half and the diodes' drop
       follows the threshold over process and temperature. VC is 1.126 V at
       tt, 1.094 V at ss_hot and 1.157 V at ff_cold.
     - ``studies/lna_headroom.sh`` at the corners and crossings, and the
       band rows of ``studies/lna_schematic.sh``: step_hm_band at ff_cold
       is 6.581 dB on the placed schematic.
