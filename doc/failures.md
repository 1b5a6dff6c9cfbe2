# Design failures

Each entry says what failed, why, and what fixed it. Figures are from schematic simulations
at tt unless a corner is named.

## Preamplifier and sampler

- **Floating gates cut the preamp gain to 27 dB.** With the input pairs' drains on the
  outputs, the gate-drain capacitance of each input device fed the output back onto its own
  floating gate (total gate capacitance about 450 fF), so the amplification-phase gain was
  27.3 dB against 35.3 dB with the quiet gates held. Narrower inputs (W = 12 um) only reached
  30.5 dB. Fix: an NMOS cascode on each output side (`vbc` from the bias block). The gain is
  now 36 to 41 dB over the corners.
- **No model for L = 24 um.** The g5v0d10v5 models stop at L = 20 um, so ngspice stopped with
  "could not find a valid modelname". Every device now stays within L = 0.5 to 20 um.
- **The reference current reached nothing.** The bias schematic had separate `iref` and
  `vbn` nets, and the current source fed a pin with no device on it. Fix: the `iref` pin is
  the reference diode's node and the tails' gate line.
- **S1 injected 2.1 mV onto the held reset plate.** The first TG (NMOS 0.5 um, PMOS 1 um)
  released net PMOS charge onto the floating plate, a 2.5 mV ramp-referred trip offset. Fix
  (first): equal N and P widths with half-size dummies, 0.48 mV with ideal phase edges.
- **The level shifter's edges undid the dummies.** In the whole column the S1 shifter's
  `outb` rose 0.26 ns before `out` fell, so the PMOS dummy turned on after the NMOS had
  released its charge alone: 1.2 mV on gate B-, a code error of -2 LSB. Fix: S1 is a PMOS
  switch with a half-size PMOS dummy, driven so that the switch opens (`outb` rising) before
  the dummy closes (`out` falling).
- **Pixel offset moved the trip by 5.3 mV without the output short.** During S1 the pixel
  offset drives the preamp into saturation, and the cascodes and the reset plate's release
  then see a drain swing that depends on the offset; at 100 mV there was no trip in the
  window. Fix: the output short switch (outputs shorted from the end of phi1 until S2
  closes), made from phi1 and s2 by a kit NOR gate and a fifth level shifter. The shift at
  50 mV fell to 0.06 mV in the core bench.
- **CMFB phase margin 42 deg at tt and 37.5 deg at ff_hot.** The sense pairs in weak
  inversion gave a 20 MHz crossover, too close to the poles at their sources and at `cmc`.
  Shorter devices or a smaller tail made it worse or left the loop without range. Fix: sense
  devices W = 0.42 um, L = 2 um in strong inversion; 57, 74 and 51 deg at tt, ss_cold and
  ff_hot, with the output common mode 0.14 to 0.18 V below `vocm`.

- **Trip sigma 0.90 mV against a 1 mV limit, from the capacitor ratio.** At pix 0.7 V
  (a 1.0 V signal) 30 seeds gave 0.90 mV; the same eight seeds gave 0.17 mV at pix 1.7 V,
  where the signal is zero. So the ratio Csig/Cramp, about 0.085 % sigma with 200 fF units,
  made most of it, more than the 0.07 % that the plan assumed, and one seed came within
  0.03 mV of the bench's 3 mV window. Fix: 400 fF units (14 x 14 um).
- **Output time constant 55 to 71 ns once the gain resistor's sidewall was loaded.** The
  combined kit model gives res_high_po its area capacitance only, and Magic extracts nothing
  for a resistor body. The kit's libs.tech/ngspice model adds about 21 fF of sidewall per
  200 um segment. With that term as an estimated load (`spice/sidewall.spice`) the gain
  bench gave tau 64, 71 and 55 ns at tt, ss_cold and ff_hot, against a 50 ns budget. Fix:
  input pairs W = 36 um (nf = 6) for more gm at the same 6 uA, resistor segments of 160 um
  instead of 200 um (1.3 MOhm), input cascodes W = 8 um, and latch coupling and node
  capacitors of about 11 and 14 fF instead of 20 and 25 fF. Schematic tau is now 38, 42 and
  32 ns, gain 37.9, 40.4 and 35.5 dB. With the kit's libs.tech/ngspice resistor model in
  place of the estimated term, ss_cold gave 39.4 dB and 40.8 ns (42.2 ns with the term), so
  the estimate is slightly pessimistic.
- **Narrow load cascodes starved the CMFB at ss_cold.** Load cascodes of W = 4 um took
  another 3 ns off tau, but at ss_cold the output common mode sat at 1.69 V, the CMFB loop
  gain was 0.016 and start-up never settled. The cascodes stay at W = 8 um.
- **The wider input pairs tripled the pixel-offset shift at tt.** The 50 mV shift went from
  0.05 to 0.15 mV and the 100 mV shift to 0.25 mV (limits 0.5 and 1 mV). The pairs now run
  nearer weak inversion, where their large-signal transfers and gate capacitances differ
  more between the two displaced pairs. Not fixed: both rows keep their margin.
- **The output common mode sat 104 to 260 mV below vocm at ss_cold.** The row
  `output_common_mode` (`outcm`, extracted core, seeds 1 to 30 at ss_cold) failed in 26 of
  30 samples, sigma 39 mV; without mismatch the outputs sat 171 mV low. The operating point
  of the gain bench at ss_cold showed why: the fixed loads gave 8.4 uA against tails of
  11.8 uA, so the CMFB had to supply 3.4 uA where it is sized for 2.4 uA, its sense pairs were
  93 % steered and the CMFB-driven loads were out of saturation. The fixed loads fell short
  for three reasons: the bias block's 2 um PMOS diode carries 7.5 % more current per um than
  the 8 um loads (another model bin), its cascode ran at a lower current density than the
  loads' cascodes, so the loads saw 44 mV less drain-source voltage while 75 mV from the
  edge of saturation, and the 4 um NMOS that fed it gave 5 % less than its share of the
  reference. The loads also had only 75 mV beyond Vdsat at ss_cold, the tails 141 mV.
  Fix, in the bias block: the PMOS reference is a replica of the fixed loads fed by a
  replica of the tails. A copy of the reference diode at twice its length, cascoded at the
  tails' current density, sinks 0.207 of a tail; it feeds a 1.84 um load replica, which
  carries as much per um as 2 um of the 8 um loads, under a cascode at the load cascodes'
  density, so its drain sits where the loads' drains do. The fixed loads then carry 0.83 of
  the tails and leave the CMFB its balance current (1.8 to 2.0 uA a side, with a range of
  0 to about 3.5 uA); the 32 mV common-mode sigma below is about 0.35 uA a side. The load
  cascodes' gate diode is
  longer (L = 20 um), vocm comes from one long NMOS diode in strong inversion (1.98 to
  1.99 V at the three corners, where two stacked diodes gave 1.79 to 2.23 V), the tails'
  cascode gate line comes from a longer diode fed from vbpc, and the input cascodes' gate
  from a narrower second diode. At ss_cold (schematic, no mismatch) the loads are now
  168 mV beyond Vdsat, the load cascodes 231 mV, the tails 172 mV and the tail cascodes
  291 mV; the row gives -72 to +91 mV over the 30 seeds (sigma 32 mV, schematic core, the
  sense pairs below included), +4, +4 and -3 mV at tt, ss_cold and ff_hot without mismatch.
  The gain rose with it at ss_cold (40.1 to 40.5 dB on the extracted core), and the output
  time constant there with the gain, from 48.7 to 50.0 ns, at its 50 ns budget.
- **The CMFB lost 14 deg of phase margin once its sense pairs sat balanced.** With the
  shortfall gone the sense pairs no longer ran 80 to 93 % steered, their transconductance
  rose and, with the extracted loads in `loops`, the crossover went from 9.9 to 11.3 MHz at
  tt (7.0 to 12.9 MHz at ss_cold) and the margin fell to 52 to 56 deg. The mirror diode on
  `cmc` also carries less at balance, which lowers the pole there. Fix: sense devices
  L = 3 um instead of 2 um, for 9.0, 10.4 and 8.2 MHz and 62, 61 and 65 deg at tt, ss_cold
  and ff_hot.

## Latch and level shifter

- **Wrong decision at ff_hot with a NAND SR latch.** Each decision node's load depended on
  the state the SR held, an offset above 6 mV. Fix: equal inverters on both decision nodes,
  then a NOR SR latch.
- **Coupling ratio 0.52.** The latch inputs reached 0.12 V. Fix: a MIM to vss at each input
  node, ratio 0.33 to 0.36.
- **Preamp load 20 fF at ss_cold.** Fix: coupling cap 20 fF, node cap 25 fF, load 14 to 17 fF.
- **Hold drift 1.58 mV in 102 us at ff_hot.** This was ngspice's 1 pS gmin across the reset
  switch junction; with gmin = 1e-15 the drift is -0.13 mV. The hold bench sets gmin and says why.
- **The offset staircase stored its own first step.** The input step was present during
  phi_az. Fix: zero input until phi_az ends.
- **A g5v0d10v5 reset switch was 2 GOhm at ss_cold** with a 1.62 V gate. Fix: nfet_01v8 0.42/1.
- **Level shifter skew 0.78 ns at ss_cold.** Fix: stronger output NMOS and a shorter pull-up.
- **Decisions dithered over 1 mV of ramp at default tolerances.** With ngspice's default
  reltol of 1e-3, the 0.05 mV staircase gave q patterns such as 0101111010000110011 around the
  trip, although the preamp output and the latch inputs were monotonic. The latch's AC-coupled
  input nodes float, and the loose tolerance let their charge wander. Fix: `reltol=1e-4` for
  every simulation (`[spice] options`); the same run then decides cleanly.
- **The latch inputs were not reset at ss_cold.** The row `latch_input_reset`
  (`latch_reset`, whole column, inputs started 100 mV apart in auto-zero) gave 94.0 mV
  1 ns before phi_az fell at ss_cold, against 0.1 mV; tt and ff_hot reset fully. The reset
  switches were nfet_01v8 with their gates at DVDD: with the source at vcm2 (1.00 V at
  ss_cold) a 1.62 V gate is about 0.2 V below the threshold. Every other deck solves its
  operating point in auto-zero, which puts the inputs at vcm2 whatever the switch, so none
  saw it. A lower vcm2 would break the input window and starve the StrongARM pair, so vcm2
  stays near 1 V. Fix: the reset switches are nfet_g5v0d10v5 (W = 0.42 um, L = 0.5 um)
  driven by `phi_az_h`, the auto-zero phase that the column's level shifter already makes at
  AVDD, through a new latch port. The row then gives under 1e-7 mV at the three corners.
  Their channel charge steps both inputs down by 46 to 69 mV when they open (the preamp's
  own release included; 30 to 65 mV before); the hold drift at ff_hot is -0.09 mV over
  102 us (`tests/blocks/latch_hold.sp`, gmin 1e-15). At L = 1 um the step was 54 to 92 mV.
- **The 5 V reset switches moved the static trip 0.1 mV down.** With them on `phi_az_h`,
  `decide`'s static trip on the extracted core fell to -0.125, -0.125 and -0.175 mV at tt and
  -0.226, -0.225 and -0.275 mV at ff_hot (pix 0.7, 1.2, 1.7 V), and ff_hot at 1.7 V missed the
  `static_trip` row. The latch stores as its reference the outputs' difference at the moment
  its reset switches open, and on the shared phase they opened last: with their source at vcm2
  (about 0.9 V) they turn off as the phase falls through about 1.9 V, the core's NMOS switches
  (source near 2 V) at about 3.0 V. The latch's reference was then taken inside the core's
  release transient, when outp - outm swings by -6 to +4 mV within 1.5 ns. We split the trip
  from the latch inputs and outputs at each strobe (schematic, tt, pix 1.7 V): the outputs
  return to their auto-zero difference at +0.019 mV of ramp with either latch, and the latch
  inputs' difference crossed zero at +0.017 mV with the old 1.8 V switches (on DVDD, open
  before the core's) and at -0.044 mV with the new ones. The -0.063 mV is outp - outm caught
  about +1.9 mV off its auto-zero value, -0.47 mV at the latch inputs. On the extracted core the
  transient is larger and the same term was -0.095 mV at tt and -0.092 mV at ff_hot. Releasing
  the latch inputs 0.3 to 1.2 ns before the core's switches, from a second level shifter on an
  earlier edge, gave +0.025 mV again (schematic, tt). Fix, in the column: the latch's reset has a level shifter
  of its own on `phi_az`, and the core's shifter gets `phi_az` through two NOR gates, the first
  loaded by a 3 x 3 um MIM capacitor. The latch's switches now open 0.43, 1.04 and 0.24 ns
  before the core's first switch at tt, ss_cold and ff_hot (gate crossing vcm2 + 0.9 V against
  vocm + 1.0 V on `phi_az_h` and vocm - 1.0 V on `phi_az_hb`). A kit delay cell
  (`dlygate4sd3_1`) did the same for the trip, but the model bench writes its decks with the
  NOR gate as the only standard cell and stopped on it. `decide`'s static trips on the
  extracted core, at the project's reltol of 1e-4, are now:

  | corner | pix 0.7 V | pix 1.2 V | pix 1.7 V |
  |---|---|---|---|
  | tt | -0.025 | -0.025 | -0.075 |
  | ss_cold | +0.024 | -0.025 | -0.025 |
  | ff_hot | -0.026 | -0.075 | -0.075 |

  On the schematic, pix 1.7 V: +0.025 mV at tt and ff_hot. `latch_input_reset` stays below
  2e-8 mV at the three corners, the latch inputs stay within 0.47 and 1.09 V in `column` at
  ff_hot and pix 0.7 V (code exact), and `trip` at tt gives -0.025 mV with a 50 mV shift of
  0.25 mV, as before.
- **At ff_hot `decide` reads 0.10 to 0.15 mV high at ngspice's reltol of 1e-4.** On the
  extracted core the static trips at pix 0.7, 1.2 and 1.7 V are -0.026, -0.075 and -0.075 mV at
  reltol 1e-4 and -0.176, -0.176 and -0.225 mV at 1e-5; at 1.7 V, 1e-6 gives -0.225 mV too (at
  0.7 and 1.2 V the run stops at the ramp's jump to the staircase, timestep too small). The
  schematic gives +0.025 mV at 1e-4 and -0.025 to -0.075 mV at 1e-5 and 1e-6 (pix 1.7 V), and tt
  and ss_cold give the same figure at 1e-6 as at 1e-4 (extracted, pix 1.7 V). Each strobe pulls
  the latch inputs down by 160 to 225 mV at ff_hot, and at 1e-4 about 0.006 mV of charge error
  stays on the inputs' difference per strobe while every decision goes the same way, 0.39 mV by
  the trip, as in the full 1024-step conversion. Not fixed here: the row's figure comes from the
  project's reltol.
- **The extracted core trips 0.14 to 0.16 mV low at ff_hot.** Measured where the outputs return
  to their auto-zero difference, pix 1.7 V: -0.14 mV at reltol 1e-4 and -0.16 mV at 1e-6 on the
  extracted core (-0.09 and -0.12 mV at pix 0.7 and 1.2 V, 1e-5), against -0.01 to +0.004 mV on the schematic; -0.03 mV at tt and +0.01 mV at
  ss_cold. Deleting all the extracted wiring capacitance gives +0.045 mV, so it is wiring, and
  it sits mostly in the charge that the gates keep at the auto-zero release: (inam - inap) -
  (inbm - inbp) is 0.094 mV (gate-referred) above the schematic's 9 ns after it, about
  -0.28 mV of ramp, of which the later phases undo about half. Deleting one group at a time
  moved it by under 0.02 mV each: the phase lines onto the outputs (equal or removed), the
  phi_az coupling onto vocm (1.1 fF, a -176 mV kick on vocm at each release), the gates'
  wiring to the pairs' drains, to the tails, to each other and to the outputs. Larger groups
  moved it both ways (every wiring capacitance on the gates -0.14 mV, every one on the outputs
  +0.09 mV), so the terms interact. Not fixed: no single coupling carries it.

## Layout

Figures are from the core extracted with capacitance by signoff (Magic) and simulated in the
column benches at tt unless a corner is named.

- **Gate lines on metal 5 over the other rows' plates.** The first cut ran each gate line
  down over the other MIM rows, so inap to inam came to 14.2 fF against 10.5 fF for inbp to
  inbm. The two pairs' dividers then differed, and the whole column tripped at -2.8 mV with
  a 50 mV shift of 0.80 mV (limit 0.5 mV). Fix: the four gate lines run as a nine-track
  metal-4 bundle in the array's central channel, with vss shields between them (3.2 and
  3.4 fF). The shift fell to 0.45 mV.
- **Partner gates' totals 5.5 fF apart.** The bundle made pair A's lines longer than pair
  B's, and all of the difference was capacitance to the shields (inam 79.8 fF, inbm
  74.3 fF). Fix: shielded trim lines on inbm and inbp, now within 0.25 fF. The column then
  trips at +0.17 mV with a 50 mV shift of 0.15 mV, as on the schematic. The coupling report
  checks this balance since (`gate_totals`).
- **pix and the phase lines onto the held reset plate.** Metal 1 on the S1 switch's strips
  put 0.18 fF from pix onto prst, and the dummy's gate had prst on both sides, so s1 and
  s1_b coupled 0.16 and 0.06 fF. Fix: no metal 1 on those strips, pix and prst contacted at
  opposite ends, no top gate contact on the dummy: 0.09 fF, and 0.071 against 0.055 fF.
- **Output wiring 22 fF, extracted tau 54 to 58 ns.** The outputs ran about 100 um to the
  auto-zero switches, and the resistor's return wire sat on r8, which swings with outm. Fix:
  the return wire on r5 near the common mode, the auto-zero rows moved beside the output row,
  each output bus only as long as its switches, the outm bus on metal 4. That gave 14 fF and
  47, 51 and 41 ns at tt, ss_cold and ff_hot; about 5.6 fF of each output sits inside its
  devices. The last step was in the circuit: resistor segments of 155 um instead of 160 um
  (1.26 MOhm), for 45, 49 and 39 ns at 37.6, 40.1 and 35.3 dB. The wiring stays over its
  10 fF budget (pending).
- **A GDS written after Magic's full DRC check lost the resistor's implant layers**, so the
  resistor extracted as res_generic_po and LVS failed. The script writes the GDS without
  running DRC; signoff runs DRC on it.
- **MIM dummy strips at a 1.2 um gap broke capm.11** (MIM to unrelated metal 3). They sit at
  1.6 um. A via4 on a MIM top plate replaced the unit's contact array, so via4s sit off the
  capacitors.
- **LVS refused sources fed only through the well or substrate** (the CMFB-driven loads, the
  CMFB's devices and tails). They are joined in metal, with a vss trunk.
- **Pair dummies with their gates on vss were not dropped by LVS.** Each dummy's gate is tied
  to its own strips, so it is fully shorted and LVS drops it.
- **The gain bench found no operating point on the first extraction.** The sidewall load
  names the resistor's inner nodes, which the extraction had left unnamed. They carry the
  labels xpreamp_r1 to r8 in the layout.
- **The coupling report counted each MIM unit's plate fringe as wiring** (18.3 fF from each
  gate to its own bottom plates). Magic extracts it as a parasitic beside the device. The
  report leaves each gate's own units out of the wiring budgets and compares the signal and
  ramp units' fringes instead.
- **`signoff extract` deletes the extracted netlist when LVS fails**, so a stale report can
  follow a failed extraction. `make pex` runs the extraction first and stops on its failure.

### The core mended after its review

Figures below are from the extraction of `make pex` and from `decide` on the extracted core; the
coupling report is `layout/coupling.py`.

- **The capacitor array was not common centroid.** Each gate's two 400 fF units shared one row, in
  gate order, so a gradient moved the A- and B- totals apart and the conversion gain with it. Fix:
  sixteen 10 x 10 um halves of about 206 fF in two columns of eight, placed as the plan gives them
  (B+ ref / B+ rst / A+ A+ / ramp sig / sig ramp / A+ A+ / rst B+ / ref B+), capm dummies on all
  four sides. `layout/centroid.py` prints every gate's and plate's centroid offset (all zero) and
  the reset halves' neighbours (vref only). The strip is 45.8 um wide and 234.1 um high, against
  48.4 by 191.3 um before.
- **Two stubs of one row shorted inbp to inbm.** The left half of rows 1 and 2 reaches a track
  right of the one that the right half reaches, and both stubs ran at the row's middle. Fix: left
  stubs 0.8 um above the middle, right stubs as far below.
- **Via pads at a 0.65 um track pitch broke m3 and m4 spacing**, and the lowest via pads and the
  top crossing lines came within 1.34 um of the dummies' capm. Fix: a 0.7 um pitch in the channel
  and below the array, odd and even tracks going up to m4 0.8 um apart, the crossing lines 1.4 um
  off the top dummies, and the top and bottom dummies 0.1 um short of the channel.
- **The left lines cut the resistor's head links** once the array made them longer than the
  resistor. They hop over the links on m3.
- **pix coupled onto pair A's gate straps** (0.135 fF onto inap, 0.067 fF onto inam) because its
  feed to S1 ran along the straps. Fix: the reset-plate switches in the reverse order, S1's pix
  strip outermost, pix straight in from the left lines. Both couplings are gone from the
  extraction.
- **S1's own pix coupling onto the held plate** (0.087 fF) gave -0.40 mV per volt of signal. We
  kept the single S1 switch and cancelled it: a pix stub 3.25 um long beside a B+ half's top plate
  puts 0.160 fF onto inbp, which acts on 400 fF with the other sign. That is a layout change only;
  the series pair would have changed the sampler, its dummy at three corners and the model. The
  report's slope is now 0.000 mV/V, and `decide`'s static trips at pix 0.7 and 1.7 V differ by
  0.05 mV or less at every corner.
- **phi_az against phi_az_b differed by -0.053 to +0.072 fF on the gates** (+1.1 mV at tt). The
  NMOS switch pairs were abutted at their own pitch, so each gate sat at a different offset from
  its PMOS pair, and the end cells had other neighbours than the inner ones. Fix: each NMOS pair
  under its PMOS pair, bare-metal phase drops where a fifth cell would stand on either side, the
  phase lines' verticals moved out, and no gate contact where no phase line reaches it. The four
  gates now take 0.281 to 0.293 fF of phi_az and 0.280 to 0.287 fF of phi_az_b; inam against inbm
  (0.012 fF of phi_az, +0.08 mV) is the largest partner term left.
- **The outputs carried the phases onto the gates.** Deleting the phase-to-output couplings from
  the previous extraction moved `decide`'s static trip at pix 1.7 V by +0.25 mV: charge that lands
  on an output before its switches open reaches the two gates on it. outp took 0.57 to 0.64 fF of
  phi_az_b against 0.24 to 0.34 fF on outm. Part came from the output risers' legs, which ran
  between the two lower phase lines (the NMOS row now sits 1 um higher and the legs run below the
  lines); the rest from the end cells, evened by a phi_az_b stub under the outm bus (0.573 against
  0.572 fF). The report now models the mechanism, fitted to that deletion.
- **s1 coupled 0.071 fF onto the held plate and s1_b 0.055 fF** (-0.25 mV; deleting both moved the
  trip +0.20 mV). A 0.41 um s1_b stub under S1's plate strip makes them 0.0710 and 0.0707 fF.
- **phi1 reached inap through the layers under the shield** above pair A (0.025 fF, with phi1_b
  0.015 fF). An m2 line under the m3 shield brings them to 0.009 and 0.007 fF.
- **inam fell 2.5 fF short of inbm** once the channel tracks were equal, because inbm's line below
  the array is the longest. A vss m2 plate under inam's track makes it up (0.5 fF apart now). It
  first ran past rows 4 and 5 and took ramp onto prst from 0.056 to 0.043 fF against psig's
  0.056 fF; it now stops below those rows.
- **The coupling report judged its sum at one signal and counted inbm's early charge on the wrong
  capacitance.** It now sums at 0 V and 1 V, charge on B- before S1 opens on 400 fF and after on
  214 fF, the units' fringe difference inside the sum, and the outputs' share at release. Deleting
  the phi_az couplings from the previous extraction moved the trip by -1.20 mV against the
  report's -1.17 mV, which confirmed counting each whole edge. On that extraction the report
  agrees with `decide` within 0.05 mV at pix 0.7, 1.2 and 1.7 V; on the mended core it reads
  +0.077 mV at both signals against `decide`'s -0.025 to -0.075 mV at tt, so it reads about
  0.1 mV high there. With the planted array fault it predicts -3.1 mV at pix 0.7 V against
  `decide`'s -2.5 mV.
- **The 50 mV shift rose from 0.15 to 0.25 mV at tt** (`trip`, limit 0.5 mV). In the new
  placement the signal halves touch A+ halves, and psig onto inap (0.79 fF) cancels ramp onto inap
  for the signal but not for the pixel offset, which moves psig and not the ramp: 0.79 fF x 50 mV /
  400 fF is the 0.1 mV. The reset halves' own offset charge onto inap and inbp (0.82 and 0.80 fF)
  cancels between the partners. Not fixed: the row keeps half its margin.
- **Output wiring grew to 15.1 fF on outm** (13.9 fF before), mostly the longer leg of the outm
  riser; tau at ss_cold is 49.4 ns against its 50 ns budget (`gain`, extracted).

- **The output time constant reached 51.4 ns at ss_cold** once the replica-biased CMFB raised
  the gain there and the new array's outputs carried their wiring (`gain`, extracted; budget
  50 ns). Fix: the gain resistor's nine segments 145 um instead of 155 um (1.18 MOhm): 42.5,
  47.1 and 37.2 ns at tt, ss_cold and ff_hot, for 37.3, 40.0 and 35.0 dB.
- **The CMFB's sense devices at L = 3 um did not fit the output row.** The longer gates widened
  the row, and at its old centre the layout no longer passed DRC and LVS. Fix: the output
  row's centre moved right to x = 25.2 um; DRC and LVS are clean for a centre from 25.15 to
  25.25 um only, so the value carries no margin for a wider row.

## Sequencer and benches

- **The first conversions after the operating point tripped up to 1.2 mV away from the
  later ones.** Four conversions at the same offset gave -1.18, -0.33, -0.03 and +0.08 mV,
  and the first one's error showed up as a 0.35 to 0.45 mV "shift" for 50 mV of offset.
  The phase sources started low, so the operating point was taken with the gates floating.
  In auto-zero the common-mode loop must then move the four gates' 3.4 pF, which takes
  about 0.4 us, and it gets only 400 ns of each conversion to do it. Fix: the staircase
  benches start their phases in auto-zero, as the column sits between conversions; four
  conversions then trip within 0.001 mV of each other. The sequencer now holds the column
  in auto-zero while it is in reset, and the column bench keeps it there for 4 us before
  the conversion it judges. Before that change the column bench judged a second
  conversion, and at ss_cold every level still came out 1 LSB low; with the 4 us reset the
  ss_cold codes are exact.
- **d_cosim stopped with "time reversal ... in Icarus Shim VPI"** in 4 of 20 column runs.
  The ramp was a B-source whose corners ngspice did not know, and a rejected step crossed a
  sequencer edge. Fix: the ramp is a PWL, which gives ngspice its corners as breakpoints,
  and its steps start 2 ns after the clock edge.
- **d_cosim printed "time reversal ... in Icarus Shim VPI" again** in one ff_hot column run
  (pix 0.7 V, no offset) after the preamp was mended. Icarus cannot roll back, so when
  ngspice rejects a step after the sequencer has passed a clock edge the shim reports it; the
  run finished with the right code, but the error voids it. Fix: a 0.25 ns maximum step in
  the column bench (42 s a run instead of 25 s), which cleared that run. It lowers the rate
  of rejected steps and does not remove the hazard: a later change can bring it back.
- **The full 1024-step conversion tripped 10 LSB late at reltol 1e-4** (ff_hot, pix 0.7 V,
  gmin 1e-15). The preamp's own trip agreed with the 32-step window within 0.15 mV; the
  error sat at the latch's AC-coupled inputs, which are reset only in auto-zero and take a
  kick at every strobe, about a thousand of them before the trip. Their offset at the
  preamp's balance fell from 56.5 to 7.9 to 0.17 mV as reltol went from 1e-4 to 1e-5 to 1e-6,
  while the window's trip stayed put, so it is solver error summed over the kicks. Fix: the
  hold benches run at reltol 1e-6 (24 min for the full conversion), and the record holds
  there: code 1001 for 1001, trip 0.10 mV from the window's. At ngspice's default gmin the
  held plate drifts +3.2 mV and the code is 3 LSB late, the artefact the review expected.
- **A PULSE source with a zero width takes ngspice's default width.** The hold benches'
  staircase stuck 0.73 mV high and gave code 16. They build the sawtooth as a repeating PWL.
- **`meas find par('...')` is refused** in the power-up deck. The value is computed with
  `let` first.
- **The 32-step window of the hold benches stopped with "time reversal" at ff_hot.** Those
  decks put a breakpoint on every clock edge (a repeating PWL on no load), so ngspice never
  steps across one.
- **Inner nodes change their names on the extracted core** (`xsampler_prst` for
  `xsampler.prst` in a control block). The back-to-back, out-of-range and hold benches read
  the sampler's plates, so their make targets run on the schematic (`--schematic`).
- **One strobe disagreed at ff_hot.** On the 0.05 mV staircase q went high one step early
  and low again at the next, in every ff_hot decide run; the trip measure refused the run.
  The latch's resolution there is about 0.05 mV of ramp (0.4 mV at its inputs). Fix: the
  measure takes the middle of the band where decisions disagree, up to 0.25 mV wide, and
  still refuses a wider band.
- **Reset at time zero was not seen.** A reset that starts low gives no negedge, so the
  asynchronous-reset flops stayed unknown. Fix: the bench wrapper raises reset after `#0`
  and releases it at 20 ns.
- **Icarus 13 `$isunknown` on a concatenation** returned 1 for known values. Fix: test a
  packed vector.
- **A missing or miscased .vvp fails silently** under d_cosim (every output low, exit 0, or
  a hang). ngspice lowers the case of `sim_args`. Fix: lower-case paths, and the column post
  script fails when `done` never rose.
- **`>` inside a control-block `let`** is an output redirect in ngspice. Use `gt` and `lt`.
- **d_cosim and adc_bridge default to 1 ns delays.** They are set to 0.1 ns.
- **q tested 3 cycles after the strobe** left about 1 ns of margin. The test is at 4 cycles,
  as en falls, 20 ns after the strobe.
- **The noise bench's 1e12 H DC path resonated near 1 Hz** and peaked the gain at 10 Hz.
  Fix: 1e16 H, resonance near 0.01 Hz.
- **Power measurement failed** because `i(vavdd)` was not saved, and the ngspice error voided
  every column run. Fix: the deck saves both supply currents.
- **signoff did not see `{pix}` in a B-source.** The decide row sets pix, and signoff
  refused the deck because its check reads only V, I, R and C lines, braces, quotes and
  `=` values. The pixel is now a PWL voltage source with `{pix}` in it, which is the plainer
  stimulus anyway.
- **The trip bench's window held no trip for one CI seed.** The first CI run of the mended
  core stopped `trip_sigma`, `fpn_shift_mc` and `model_agreement_mc` with no value at tt
  sample 10: its staircase spanned +-3 mV about the ideal trip, and that seed trips +1.74 mV
  without offset and +3.04 mV with 100 mV of it, so q never went high in the third
  conversion. The post script refused the run, as it must. The 30-seed sigma is 0.6 to
  0.8 mV, so +-3 mV held only about four sigma. Fix: 100 steps of 0.1 mV, +-5 mV, instead of
  120 steps of 0.05 mV; the trip's resolution is +-0.05 mV and a shift's +-0.1 mV, against
  limits of 0.3 mV and more. That seed, rerun alone from CI's own deck with the new
  staircase (extracted core): trip +1.742 mV, shift +0.70 mV for +50 mV and -0.70 mV for
  -50 mV, +1.30 mV for +100 mV (the stretch row is judged at tt without mismatch only).

## Model bench

- **The model's noise run stopped on negative noise from the level shifters.** The noise
  bench drives the core's switches from ideal sources, but the model's noise run keeps the
  trip deck's circuit, where five level-shifter output NMOS are fully on in the
  amplification phase. The kit gives them negative channel thermal noise (each below 1e-7 of
  the total), and `benches/noise.py` refuses a negative term it cannot bound. Fix: a silent
  current source across each of them, with its transfer and on-conductance, so that
  `noise.py` bounds each with 4kT/Ron as it bounds S2.
- **`print` and `echo` give six digits.** The first draw fingerprints read 1.86513 V in every
  run, which cannot tell two samples apart. Fix: the fingerprints and scalars are written
  with `wrdata` (nine digits) and read from those files.
- **`setplot noise1` found no plot** after two operating points: ngspice numbers the noise
  plots on from the others. Fix: `setplot previous`, the spectral plot before the totals.
  Likewise a vector made after one `ac` is gone after the next, so each AC point writes its
  own file.
- **The sampling run read the trip level while the outputs were still recovering.** 79 ns
  after the ramp's jump out of saturation the output common mode was 190 mV low, and the
  quiet gates carried its coupling. Fix: the window is six strobes long and the gates are
  read just before the sixth, 575 ns after the jump.
- **The first breakdown put +5.3 mV in the ratio term and -5.0 mV in the coupling.** The
  signal plate's move was read from the gates at the end of sampling, while the preamp is
  saturated and its outputs couple onto the gates. The sum was right, the split was not.
  Fix: the ratio term is (Csig/Cramp - 1)(vrst - vsig) with Csig/Cramp from one AC point
  of each plate onto inam (the Miller share cancels in the ratio), and the rest of the
  signal interval's move joins the coupling.
- **The model's shift fell a fifth short of the transistors' under mismatch.** Over seeds 1 to
  10 the errors reached -0.23 and +0.21 mV, against 0.03 mV at the corners. A trip deck that
  saved the gates showed why: the floating gates drift by 7 to 16 uV/us while they are held
  (mostly ngspice's gmin across the switches' junctions), and they follow the outputs, which
  sit up to 36 mV from their trip value when the sampling run reads them. Both differ from
  one offset to the next. Fix: the sampling run holds the ramp for 7 us and reads the gates
  twice, the model carries their drift to the trip bench's strobe, and an AC run driven at
  the outputs gives each gate's share of the outputs' move. The errors are now -0.10 to
  +0.06 mV.
- **The model lost the trip of a planted fault.** With the S1 dummy driven by the wrong
  phase the trip moves by about 15 mV, beyond the DC sweep's +-9 mV of ramp and the latch
  run's staircase, which were centred on the ideal trip. Fix: the sweep spans +-23 mV of
  ramp, and the latch run's staircase is centred where the static output returns to its
  auto-zero value.
- **A planted fault whose row gave no value was not caught.** The S1-dummy fault first named
  `fpn_shift_tt`; its trip left the trip bench's window, the row had no value, and signoff's
  faults check, which counts only a row measured and missed, failed. Fix: the fault names
  `powerup_conversion`, whose window overranges and gives a code error of 1006 LSB.
- **The frozen kT/C came out about 1.4 times too high on the common-centroid array.** The model
  bench took one plate's capacitance from the MIM device on the gate nets, which after the
  redraw is one of the plate's two halves, so kT/C used half the capacitance (sqrt(2) too
  much noise) and the gates' capacitance for the frozen charge was half too. Fix: the bench
  counts the capacitors joining inam to the ramp and takes a plate as that many halves in
  parallel; its test holds a two-half plate. Frozen kT/C at tt, 27 C is 336 uV after the fix.
