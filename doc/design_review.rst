Design review
=============

The plan was read against the specification before any design work, by readers who had no part in it.
They worked through concrete cases by reading and arithmetic, with single-device operating points of
the kit for the PMOS thresholds and leakage. Every finding below was fixed in the plan. The last column
names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss, 1.62 V, -40 C: a pfet_01v8 of 4/1 um has 1.13 V threshold against about 0.82 V of
       source-gate voltage at VCM, so the comparator's PMOS pair, the sampler's PMOS and the driver's
       VCM gate barely conduct.
     - serious
     - pfet_01v8_lvt for all three. The sampler's NMOS stays standard, since an LVT one of 10/0.15 um
       leaks 3.2 nA at the fast corner.
     - cmp_delay (decision at ±0.1 mV within the 469 ns half period, slow corner), sampler_ron (0 to
       1.5 V at the slow corner), sampler_hold (droop at the fast corner), adc at the slow corner.
   * - DR2
     - Any decision at 1 mV: with a level hand-over the NMOS pair pulls both nodes below VDD/2, the
       OR output falls and the PMOS tail turns back on. In oneway mode the comparator never decides.
     - serious
     - A phase latch set by the OR detector (by clk in oneway mode), cleared when clk falls, drives
       both tails.
     - cmp_energy, both modes at ±1 mV, 0 V and ±0.5 V: exactly one phase-latch edge per decision and
       no vddp current after the hand-over, or the deck fails.
   * - DR3
     - model_agreement at ±95%: one code there is 0.21% of the array's gain, and the MIM unit moves by
       ±18% between cap corners, so a model with nominal units and a constant parasitic misses by 1 to
       3 LSB.
     - serious
     - The model takes the corner's unit and the top plate's charge against voltage from a DC sweep of
       the transistor netlist.
     - adc, which runs the model with noise off on its eight levels at every corner and prints
       model_agree_lsb and each level's unrounded difference, and the model test in which 20 fF
       more top-plate capacitance moves the +95% code by about one (tests/test_model.py).
   * - DR4
     - DOUT[0] stuck, or an offset beyond the search range: the search converges to an end and reports
       it. A 5 to 5 vote has no meaning.
     - serious
     - The tester applies ±30 mV first and needs opposite majorities, votes on nine decisions a frame,
       and fails on a result within one step of an end.
     - tests/test_tester.py on logs in tests/cases: a known offset of each sign, a garbled log,
       all-zero and all-one logs, offsets beyond each end.
   * - DR5
     - sndr_slow at cap high: tracking distortion of the sampler and the voltage dependence of the
       top-plate parasitic were missing from the budget.
     - serious
     - 3 um x 3 um units (10.2 pF a side), sampler budgeted by the even part of its on-resistance,
       both lines in the noise budget.
     - sndr, whose block runs give the sampler's on-resistance and the top plate's charge against
       voltage at the corner and which prints each line of the budget as the model finds it, and
       one run of sndr at slow with the comparator noise at its 1.0 mV row (make sndr).
   * - DR6
     - comparator_offset at typical: with the latch enabled at the hand-over the PMOS pair carries
       nearly all the gain, which gives about 5 mV of offset.
     - serious
     - Current-limited PMOS tail, latch enabled only after the nodes fall 0.25 V or more below VDD/2,
       budget lines for the gain split and each pair's area.
     - cmp_offset over 40 seeds, and the gain split printed by cmp_noise at every corner.
   * - DR7
     - Every landing: each testmode seed is a whole-macro transient of 150 us or more, over the
       default 30 minute time-out. A comparator fault cannot move once the comparator is drawn.
     - serious
     - Offsets by binary search with alterparam in one run, a tester search of about 12 frames,
       minutes = 45 on adc and testmode, circuit faults aimed at sndr.
     - The CPU time of each bench, printed as cpu_s by adc, testmode, sndr, logic and flow and
       recorded in the README from the CI run. The layout fault fails LVS, the two circuit faults
       (a cdac unit left out, a bootstrap capacitor drawn too small) fail sndr_slow, and the logic
       fault fails logic_bench.
   * - DR8
     - The thermometer rule had its polarity reversed.
     - minor
     - k segments at dn on the P side for the 3-bit result k.
     - adc at every corner, and the logic bench (tests/sar_ctrl_tb.sv), which models the arrays from
       charge conservation and the up and dn wires and checks every code.
   * - DR9
     - A 45% duty cycle leaves 469 ns a half period, not 520 ns.
     - minor
     - Budgets use 469 ns; the corner runs use 45% (slow) and 55% (fast) duty.
     - adc at slow and fast, cmp_delay at the slow corner.
   * - DR10
     - Decision 0 is captured on the same edge that loads DOUT.
     - minor
     - DOUT[0] is loaded from q directly.
     - adc: every code's LSB.
   * - DR11
     - An asynchronous reset could cut a cclk pulse short.
     - minor
     - The cclk gate register is reset synchronously.
     - The logic bench asserts reset in each half of each of the 12 cycles and checks every cclk
       pulse width, and the reset test in Icarus counts unknown outputs after reset.
   * - DR12
     - Test mode firing during sampling would judge the tracking input.
     - minor
     - The comparator fires on ten clocks of twelve.
     - testmode, which votes on the last nine of the ten decisions of each frame.
   * - DR13
     - Inputs beyond about 0.4 V a side park one preamp node near the OR gate's threshold.
     - minor
     - The phase latch keeps the PMOS tail off; the crowbar current is in the energy budget.
     - cmp_energy at ±0.5 V.
   * - DR14
     - The top-plate parasitic shrinks the DAC's range, so codes clip before full scale.
     - minor
     - The datasheet states the range.
     - adc prints input_range_pct from the model's parameters at every corner, and the datasheet
       states the range.
   * - DR15
     - ngspice keeps the first definition of a subcircuit, so the comparator alone and the macro may
       not share one mismatch draw.
     - minor
     - Command decks include the kit header and the cell netlist before any file of their own, and
       the comparator is the first instance in sar_analog and in the macro deck.
     - testmode prints the threshold shift of one comparator device from both runs and fails when
       they differ.

State at the first full run
---------------------------

These results are from `signoff run signoff/donut_sar.toml` on commit cbea1c1 and from `signoff sim`
runs of the block benches on the same circuits, all on the schematic.

- DR1: adc converts at slow (0.43 LSB) and fast (0.58 LSB), cmp_delay decides at 0.1 mV in 104.8 ns
  at slow, sampler_ron gives at most 572 ohm and an even part of 297 ohm at slow, and sampler_hold
  droops 0.059 LSB at fast. All are inside their limits.
- DR2: cmp_energy finds exactly one phase-latch pulse in every decision at every corner. At fast the
  preamp draws 3.22% of its charge after the hand-over at +0.5 V, against the deck's 3% check, so
  that corner stays open (doc/failures.md).
- DR4: the tester's tests pass, and testmode reads both seeds within 0.5 mV of the comparator alone.
- DR6: the PMOS share of the signal is 43.1% at typical, 50.1% at slow and 40.6% at fast, the latch
  releases 0.50 V or more below VDD/2, and the offset sigma over 40 seeds is 2.80 mV.
- DR7: adc takes about 22 CPU minutes a corner and testmode about 23 a seed, inside 45 minutes.
- DR15: testmode printed the same threshold shift of the comparator's first device alone and in the
  macro for both seeds.

Commit 93b74bb added the estimated 6 fF load on q to the macro and to the comparator-alone deck of
testmode. `signoff sim` runs of adc at the three corners and of testmode at two seeds on that commit
gave the same inl, gain error and worst offset error as above, power within 0.08 uW of the earlier
figures, and again the same threshold shift alone and in the macro for both seeds (DR15).

Review of the first landing and of the sampler change
-----------------------------------------------------

The first landing was read as a designer would, with its runs repeated on a clone and sampler_hold
and adc run at ff, 85 C with the supply at 1.62 V and 1.8 V. The sampler change that followed was
read against the specification by a reader who had no part in it, with single-device operating
points of the kit and an ideal boosted gate. Every finding below was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - ff, 85 C, 1.62 V: the LVT PMOS of the sampler is off by only 0.12 V in hold with 1.5 V at its
       input. sampler_hold drooped by 271 LSB over a frame, and adc gave 6.0 LSB of INL with codes 0
       and 1023 at ±95% of full scale.
     - serious
     - A bootstrapped NMOS switch with a small standard-Vt PMOS beside it and no LVT device, and the
       fourth locked corner fast_low (ff, 85 C, 1.62 V, passives low).
     - sampler_hold at every corner and fast_low, and the conversion row of adc at fast_low in CI.
   * - DR17
     - cmp_energy gave 284.1 fJ on the schematic against the 300 fJ limit, which is judged on the
       drawn comparator, whose wiring adds 10 to 20%.
     - serious
     - At most 255 fJ on the schematic before drawing.
     - comparator_energy on the extracted comparator, with comparator.wiring_fF from extraction.
   * - DR18
     - ±95% of full scale at typical, fast and fast_low: a 30/0.5 um PMOS beside the bootstrapped NMOS
       injects 1.1 to 1.5 LSB differentially, since its channel charge follows the input.
     - serious
     - The NMOS carries the signal. Its gate sits about VDD above the input, so its on-resistance
       and channel charge hardly depend on the level. The PMOS is the complementary half of the gate
       and is kept at most about 4/0.5 um, where its injection stays small.
     - sampler_ron's differential injection at ±95% at every corner, and model_agreement at fast_low
       once the model exists.
   * - DR19
     - Consecutive samples at 0.08 V and 1.42 V: with a fast gate edge, the boosted gate sits up to
       2.8 V above the top plate, which still holds the previous sample, for several nanoseconds.
     - serious
     - The switch gate turns on slowly, so the top plate follows it.
     - sampler_ron's stress figure: the largest gate-to-source and gate-to-drain voltage of every
       sampler device over a cycle from 0.04 V to 1.46 V and back, at every corner and crossing.
   * - DR20
     - MSB decisions beyond about ±53% of full scale park one preamp node near VDD/2 for the rest of
       the high phase. A gate with a PMOS on that node draws its peak crowbar current.
     - serious
     - No gate with a PMOS takes a preamp node as input, and cmp_energy decides ±1.4 V too. The
       energy row takes the worst decision.
     - cmp_energy at ±1.4 V at every corner.
   * - DR21
     - fast_low is the comparator's worst noise corner, about 1.1 times fast.
     - minor
     - The noise is sized there.
     - cmp_noise at fast_low, in both configurations.
   * - DR22
     - The bootstrap capacitor was sized at 0 V input only. At 1.5 V and 1.62 V the gate and boost
       node parasitics leave about 0.83 VDD of drive.
     - minor
     - The capacitor keeps at least 0.8 VDD of drive at 1.5 V input and 1.62 V.
     - sampler_ron's worst on-resistance from 0 to 1.5 V at slow and fast_low.
   * - DR23
     - If the capacitor's bottom plate leaves the input before the gate is discharged, the PMOS between
       boost node and gate is forward-biased drain to well.
     - minor
     - The gate is discharged first.
     - sampler_ron's stress figure and sampler_hold at every corner.
   * - DR24
     - adc's DC levels put at most about 0.7 V across the open switch, so adc alone would not show a
       leak in full.
     - minor
     - sampler_hold swaps the inputs during hold and runs at every corner.
     - sampler_hold at every corner and crossing (doc/crossings.md).
   * - DR25
     - cmp_energy gave no figure at fast, where its hand-over check read 3.22% against 3%, and the
       100 ns delay budget at slow was tighter than the frame needs.
     - minor
     - The delay budget is 200 ns at slow and fast_low, and the hand-over check passes at every
       corner.
     - cmp_energy and cmp_delay at every corner.

State with the bootstrapped sampler and the drawn comparator
------------------------------------------------------------

These results are from `.ci/run` on commits f8f3b62 and f630e4b, from `make crossings` on commit
86be220 (doc/crossings.md) and from `signoff sim` runs of the comparator benches on the schematic of
commit 5c289fd.

- DR16: sampler_hold droops by at most 0.013 LSB at every corner and crossing (0.012 LSB at
  fast_low), and adc converts at fast_low with 0.46 LSB of INL on the extracted comparator.
- DR17: not met. The extracted comparator takes 463.2 fJ at typical against 300 fJ, with 146.4 fF of
  wiring. On the schematic it took 248.1 fJ, inside the 255 fJ set before drawing. The row stands
  in signoff/pending with the attempts in doc/failures.md.
- DR18: the NMOS carries the signal and the 2/0.5 um PMOS beside it keeps the differential injection
  at 0.093 LSB or less at every corner and crossing. model_agreement waits for the model.
- DR19: the largest gate-to-source or gate-to-drain voltage of any sampler device is 21 to 33 mV
  below VDD + 0.1 V at every corner and crossing.
- DR20: cmp_energy decides ±1.4 V in both modes. No gate with a PMOS takes xp or xn as its input.
  The worst decision of the extracted comparator at typical is at +1.4 V.
- DR21: cmp_noise at fast_low gives 0.79 mV on the extracted comparator and 0.40 mV on the
  schematic, against 1.0 mV.
- DR22: the drive at 1.5 V input is 0.86 VDD at fast_low and 0.89 VDD at slow.
- DR23: the boost node's PMOS drains stay within 15 mV of forward bias on their well at every corner.
- DR24: sampler_hold runs at the four corners and four crossings.
- DR25: on the schematic, cmp_delay decides 0.1 mV in 78.3 ns at slow and 44.4 ns at fast_low, and
  the hand-over check of cmp_energy passes at every corner. On the extracted comparator cmp_delay
  decides +0.1 mV wrong at every corner, since the drawn comparator has 0.32 to 0.50 mV of
  systematic offset, and the hand-over check fails at slow (3.11%) and fast_low (3.34%). Both stand
  in signoff/pending.

State with the model, the logic and the flow
--------------------------------------------

These results are from `.ci/run` on a clean clone of commit 7bc5d70, and from `signoff sim` runs of
cmp_delay and of sndr with the comparator noise at its row on the same commit. The items that this
stage built are covered as follows.

- DR3: not met at typical. adc prints the model's unrounded difference at every level and corner,
  and the worst is 1.027 LSB at typical against 1 LSB, and 0.641, 0.630 and 0.618 LSB at slow, fast
  and fast_low. The model takes the corner's unit (23.48 fF at slow, 19.85 fF at typical, 16.61 fF at
  fast and fast_low) and the top plate's charge against voltage from the sweep, and the 20 fF model
  test moves the +95% code by one within 0.2. A static conversion shows the model's gain 0.06 to
  0.13% above the transistors' before any decision, which is the rest of the miss
  (doc/failures.md). The row stands in signoff/pending.
- DR5: sndr at slow gives 60.37 dB for the worst of 20 draws. The sampler's even part adds 0.048 mV
  and the parasitic's voltage dependence 0.160 mV, against 0.6 and 0.3 mV in the budget. With the
  comparator noise at its 1.0 mV row the worst draw gives 57.07 dB, 2.07 dB above the row.
- DR7: adc took 1634 to 1701 s of CPU for its transient and 160 to 168 s for the model's block runs,
  sndr 218 to 226 s, logic 11.5 s and flow 224 s. Each fault reruns only its own row.
- DR8: the logic bench models the arrays from charge conservation and the up and dn wires, and finds
  no failure in 423081 checks. A reversed thermometer was one of the slips it caught in a copy.
- DR11: the logic bench asserts reset in each half of each cycle and checks that no cclk pulse is
  cut short. When reset comes in the high phase of cycles 2 to 11, one whole cclk pulse still
  follows it while smp is high, and nothing captures that decision.
- DR14: the input range is 98.54 to 98.73% of full scale at the four corners (adc.input_range_pct),
  which the datasheet states.
- DR1 and DR25: cmp_delay now times the decisions at 0.1 mV either side of the comparator's own trip
  point, since the drawn comparator has 0.49 to 0.80 mV of systematic offset. It decides in 55.3,
  119.3, 36.9 and 66.1 ns at the four corners and in 36.9 to 119.3 ns at the crossings. With the
  precharge row redrawn, the hand-over check of cmp_energy passes at every corner (1.27, 1.79, 2.02
  and 2.36%).
- DR17: still not met, 463.4 fJ at typical on the extracted comparator.
- DR18: model_agreement at fast_low, where the sampler injects most, is 0.618 LSB.

Review of the whole specification built
---------------------------------------

The landing that built every part of the specification (f573e56) was read as a designer would:
the comparator netlist and its extraction net by net, the drawing script, the sampler, the
controller and its routed netlist, the pending list and the failure notes, with cmp_energy, the
comparator's own sign-off, OpenSTA's power groups and the adc deck repeated on a clean clone. The
plan change that followed was read by one reader who had no part in it. Every finding below was
fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - cmp_energy at typical on the extracted comparator: 463.4 fJ against 300 fJ (248.1 fJ on the
       schematic). Extraction adds 147.4 fF of wiring, 121 fF of it on nets that switch in every
       decision, because the drawing script placed rows and routed channels, so every net spanned
       its rows and the channels between them.
     - serious
     - The comparator is drawn by a short script that places each device and draws each wire by
       hand, with the logic as standard-cell pairs and the PMOS pair in the smallest well.
     - comparator_energy on the extracted comparator, and the table of each net's extracted
       wiring in doc/failures.md.
   * - DR27
     - A 40 fF wiring budget gives 270 to 325 fJ, since the devices alone take about 197 fJ and a
       rail-to-rail femtofarad costs 3.2 fJ at 1.8 V.
     - serious
     - Each net's wiring is counted as its capacitance times its swing over VDD, at most 25 fF in
       all, or 31 fF without the rdy gate.
     - The wiring table with each net's swing, and comparator_energy.
   * - DR28
     - Taking load off q, qb and rdy moved cmp_noise at fast_low from 0.79 to 0.92 mV, since the
       estimate ended its NMOS window at the largest split before rdy rose.
     - serious
     - cmp_noise ends the window at the first latch node crossing VDD/2, changed on the present
       drawing first with the shift recorded. xp and xn are sized for noise after that.
     - cmp_noise at every corner before and after the bench change and the redrawing
       (doc/failures.md).
   * - DR29
     - A latch that holds DOUT or a segment bit closes on the cleared DAC state or follows q while
       decision 0 resolves, and the constraints let q move at the rising edge.
     - serious
     - DOUT, the segment bits and every register that takes q stay edge-triggered behind clock
       gates. q is timed from the falling edge of clk.
     - Not built yet: the low-power controller is the next stage. The present controller has no
       latch and no clock gate.
   * - DR30
     - Once the arrays or the samplers are drawn, the patches of cdac_missing_unit and
       sampler_small_boost reach no simulation.
     - serious
     - Before each block is drawn, its fault becomes a slip in its drawing script that LVS cannot
       see and that moves sndr_slow.
     - signoff's fault run of cdac_e5_coupling (a slip in layout/cdac.py) on sndr_slow. The
       sampler's slip is not found yet and stands in signoff/pending (DR44).
   * - DR31
     - Sweeps of the whole macro for the model's new terms would add about 900 s a corner to adc,
       CI's longest run, and sndr would repeat them.
     - serious
     - Both terms come from short decks of the arrays, samplers and comparator alone. The check
       against the whole macro is a recorded make target outside CI.
     - cpu_blocks_s printed by adc and sndr at every corner, and CI's wall time.
   * - DR32
     - model_agreement at typical: 1.027 LSB at +1.018 V, with the model's gain about 0.14% above
       the transistors'.
     - serious
     - The two terms of DR31, and the static conversion as a test of the model.
     - model_agreement at every corner, and the static conversion at typical.
   * - DR33
     - rdy is read by no block, yet its gate, wiring and bench load switch in every decision.
     - minor
     - The rdy gate is taken out of the product comparator.
     - cmp_energy before and after (doc/failures.md).
   * - DR34
     - 0.05 fF of unequal coupling from phaseb onto the preamp nodes is about 0.3 mV at the input.
     - minor
     - Every switching net's coupling to xp and xn, and to lp and ln, is equal within 0.02 fF.
     - The coupling table of the extracted comparator.
   * - DR35
     - The controller's 47 flip-flops pay about 41 nW each of clock power, 5.74 uW in all at the
       adc run's activity.
     - minor
     - Registers behind clock gates, and the clock-gate outputs annotated for OpenSTA.
     - Not built yet: the next stage. The power row is met with 18 uW of margin meanwhile.
   * - DR36
     - doc/datasheet.md named an absolute path of the machine that made it. e0, e1 and the dummy
       cannot be split in quadrants.
     - minor
     - Runs are named by commit and by a folder relative to the project. The three small elements
       sit together at the array's centre.
     - tests/test_datasheet.py (a folder outside any clone fails), and layout/cdac.py, where e0,
       e1 and the dummy take the four centre places of the array.
   * - DR37
     - clk rose on one side of the axis between xn's met1 and xp's met3 jumper, with 0.246/0.213 fF
       to xp/xn and 0.313/0.371 fF to inp/inn, and the wiring table left it out.
     - serious
     - clk runs up the axis on met4 over the centre of both xp/xn crossings, and the wiring table
       lists it apart (7.28 fF), since the cclk driver pays for it. The vss line between clk and
       the input straps is not drawn, because no vss route reaches that spot; it stands in
       signoff/pending.
     - scripts/wiring_table.py on the extraction of 3f90cbb: clk 0.160/0.153 fF to xp/xn and
       0.160/0.163 fF to inp/inn.
   * - DR38
     - The input straps crossed on different layers and onewayb ran along xn's track (0.346 fF to
       xn against 0.002 fF to xp).
     - serious
     - The straps are mirror images (li on each side, met1 across the axis), and onewayb rises
       beside XPO.
     - The coupling table of 3f90cbb (onewayb 0.113/0.127 fF, inn onto xp 0.195 against inp onto
       xn 0.201 fF; the differences still above 0.02 fF are in signoff/pending) and cmp_offset over
       40 seeds (3.66 mV).
   * - DR39
     - The logic row's vss was li alone and also the NMOS quad's nearest tap, its dummies' tie and
       XMTP's gate tie.
     - serious
     - A met1 vss rail on the logic row. The quad's taps, its dummies and both limiter ties reach
       the vss straps directly.
     - layout/comparator.py and the comparator's sign-off (DRC, LVS, extraction, noise at every
       corner).
   * - DR40
     - The comparator had text labels only, and inp and inn could be reached only on met3 from
       above.
     - serious
     - Pin shapes and a boundary. inp and inn leave on met1 at one height at the two side edges
       that face the arrays. q, clk and oneway leave at the SR latch's end, and the supplies run
       across the cell with a pin at each end. Each array's top port sits on met4 at the middle of
       the edge that faces the comparator, so the mirrored arrays reach it by equal routes.
     - The comparator's and the array's sign-offs (LVS on the pins). The routes between the blocks
       belong to the top level, which is not drawn yet.
   * - DR41
     - Moving the tail switches pays only about 11 of the 26 fJ that 270 fJ needs.
     - serious
     - Recorded attempts on the repaired drawing decide whether 270 fJ is in reach.
     - cmp_energy at typical on four drawings: 304.16, 300.47, 302.69 and 299.76 fJ. The target
       needs a new floorplan and stays in signoff/pending.
   * - DR42
     - An array that met a 255 fF row of its own would bring the whole plate to about 3.9% of the
       array.
     - serious
     - The array's own row is at most 150 fF a side at cap low, and the model prints the whole
       plate's parasitic at VCM.
     - signoff/cdac.toml (87.5 fF at every corner, 54.8 fF of it to the substrate and 32.8 fF to
       the VCM ring) and the whole plate as adc prints it (181.4 fF at typical, 159.7 fF at fast).
   * - DR43
     - Drawing the sampler removed its only hold-droop guard.
     - serious
     - signoff/sampler.toml holds sampler_hold's droop at every corner to 0.1 LSB, and prints the
       on-resistance, injection, gate stress and clock energy beside it.
     - signoff/sampler.toml (droop 0.0017 to 0.0060 LSB on the extraction).
   * - DR44
     - A slip that couples one block to another, or a switch-gate stray of 170 fF, reaches no
       extracted netlist or is not a plausible slip.
     - serious
     - Each slip lies inside its own cell, unseen by LVS, sized against the row it turns.
     - The array's slip (tests/faults/cdac_e5_coupling.patch, about 22 fF more between top and e5)
       gives 50.21 dB at slow against 60.17 dB clean. No slip for the sampler was found in three
       recorded attempts, and that fault stands in signoff/pending.
   * - DR45
     - The layout and logic faults patch lines that this change and the next rewrite.
     - minor
     - Each patch is cut again in the change that rewrites its lines.
     - The comparator's sign-off: layout_crossed_gate, cut again for the repaired drawing, turns
       lvs from pass to fail. The logic fault's lines are unchanged here.
   * - DR46
     - signoff runs no antenna rules and runs density only on cells marked for it.
     - minor
     - The array's DRC runs with density on. The kit's antenna check belongs to the top level.
     - signoff/cdac.toml (DRC with density passes). The antenna check is not built yet.
   * - DR47
     - The lock's row order is also signoff's run order.
     - minor
     - The lock lists testmode's row right after the conversion rows, and the project copies it.
     - CI's run times (README, CPU time).
   * - DR48
     - Fill over the comparator's quads and latch would unbalance a cell matched to 0.02 fF.
     - minor
     - Fill is kept off the matched cells at the top level.
     - Not built yet: the top level.


Review of the drawn arrays and samplers
---------------------------------------

The change that drew the arrays and samplers (0779ffb to 174e393) was read against the
specification and the plan by one reader who had no part in it. The reader ran the array's and the
sampler's sign-offs, sampler_ron at the four crossings, sndr at slow on the merged tree, and an
extraction of the array with a smaller met4 pad, and did not run adc or testmode. The findings
and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - model_agreement at fast read 1.204 LSB with the arrays extracted, against 0.803 LSB before,
       and stood in signoff/pending although the row had been met.
     - serious
     - The sampler's turn-off kicks the input pins by up to 1.5 mV within 20 ps of smp's edge, and
       adc read the level there. adc now reads it 5 ns before the edge, where it is within 3 uV
       of the source. The clocked conversion at fast agrees with the model within 0.005 LSB
       (doc/failures.md). The pending row is gone.
     - model_agreement at every corner in CI.
   * - CR2
     - The merged tree had not been signed off whole.
     - serious
     - `.ci/run` on a clean clone of the merged tree.
     - The CI run named in the README.
   * - CR3
     - At ss, -40 C, 1.98 V a sampler gate was 2.6 mV past VDD + 0.1 V (XMCH's g against ct), and
       the stress figure gated nothing.
     - serious
     - XMGD1 and XMGD2 go to 0.84 um, which holds g at vss as track starts. The stress margin is a
       gating row, sampler_stress, at every corner.
     - signoff/sampler.toml (+18.0, +5.3, +18.1 and +25.8 mV at the four corners) and sampler_ron
       at the crossing (+7.5 mV, `signoff sim` at cc6979e).
   * - CR4
     - The sampler had no planted fault, so one of the two circuit faults was gone.
     - serious
     - sampler_g_route puts g's track between jg and cb, which LVS cannot see. It turns
       sampler_stress at typical and slow. No slip of plausible size turned the droop row or
       sndr_slow in three recorded attempts (doc/failures.md, "Drawn sampler").
     - The fault run of signoff/sampler.toml.
   * - CR5
     - Magic's sky130 rules count met4 over met3 through the capm, so each element's extracted
       coupling to the top plate is overstated by at least 0.17 fF a unit.
     - minor
     - Not fixed. The ratio errors move by under 0.003 units, and the model and the macro share
       the netlist. It stands in signoff/pending.
     - The reader's extraction with a 1.2 um met4 pad.
   * - CR6
     - The array's planted slip also breaks capm and met3 spacing, so DRC would catch it first.
     - minor
     - Not fixed. The slip turns sndr_slow as the plan asks, and the patch says that DRC sees it.
     - The fault run of signoff/donut_sar.toml.
   * - CR7
     - The schematic had XMCH as one 4.5 um device where the drawing has three 1.5 um fingers.
     - minor
     - Three instances as drawn.
     - The sampler's LVS.
   * - CR8
     - The sampler's sign-off loads it with the schematic array, which lost its wire estimates, so
       it is about 0.58 pF lighter than the extracted array.
     - minor
     - signoff/sampler.toml lists the drawn array as a cell, so its benches load the sampler with
       the extracted array, as the macro does.
     - signoff/sampler.toml (droop 0.0020 to 0.0058 LSB, stress margin 5.3 to 25.8 mV).
   * - CR9
     - The array's and the sampler's rows are not in the lock, so the project can edit them.
     - minor
     - The lock is kept outside the project. Until the rows are locked signoff notes them as the
       project's own.
     - signoff's note on each block run.

State with the hand-drawn comparator and the model's new terms
--------------------------------------------------------------

These results are from `.ci/run` on a clean clone of commit c5d91fa (2503 s, SIGNOFF PASS on both
configurations), from `make crossings` and `make mc` on the same commit, and from the `signoff sim`
runs named in doc/failures.md.

- DR26: the comparator is drawn by hand. cmp_energy at typical gives 296.7 fJ on the extracted
  layout against 300 fJ, from 463.4 fJ. The 270 fJ of the drawing plan is not reached and stands in
  signoff/pending.
- DR27: the switching nets carry 34.8 fF counted rail to rail, against 31 fF without the rdy gate.
  Four logic nets stay above 2 fF (rstg 5.35, phase 3.99, phaseb 3.51, ph3 2.93 fF). Both stand in
  signoff/pending.
- DR28: moving the window end to the first latch node changed cmp_noise by under 0.001 mV at
  typical, slow and fast and from 0.767 to 0.697 mV at fast_low on the drawing of f573e56. On the
  hand drawing it gives 0.377, 0.258, 0.503 and 0.596 mV at the four corners.
- DR29, DR30, DR35: not built yet, as listed above.
- DR31: the hold and decision terms come from decks of the plates, samplers and comparator alone,
  and adc's block runs take 204 to 221 s a corner against 160 to 168 s before.
- DR32: model_agreement is 0.506, 0.477, 0.706 and 0.497 LSB at the four corners. `make static`
  at typical puts the model's residue within 0.020 LSB of the macro's at ±1.4 V.
- DR33: the rdy gate is gone. With the row placer's drawing, taking it out saved 54 fJ (463.4 to
  409.2 fJ), 51 fJ of it in the output stages (doc/failures.md, "Energy by device group").
- DR34: xp and xn carry 7.21 and 7.30 fF and lp and ln 2.14 fF each. Four couplings still differ by
  0.024 to 0.046 fF and stand in signoff/pending. The systematic trip point is 0.23 to 0.26 mV
  (cmp_delay), against 0.49 to 0.80 mV on the earlier drawing.
- DR36: doc/datasheet.md and doc/crossings.md name their runs by commit and by a folder relative to
  the clone.

Power-up
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PU1
     - From a 0 V supply, the first result after reset is wrong, since the bootstrap capacitors
       charge only in hold.
     - minor
     - No circuit change. The README and datasheet say to discard it.
     - No project bench powers the macro up.
