# Junction areas and perimeters of the analog blocks' devices

Every transistor in analog/ carries `asej adej psej pdej` (source and drain junction area in m2,
perimeter in m) on a continuation line under its sizes. Without them the kit's cards give no
source/drain junction capacitance at all: they use the bulk multi-gate model (bulkmod = 1), whose
junction charge is CJS x ASEJ + CJSWS x PSEJ + CJSWGS x Weff0 x NFIN a side, and ASEJ, ADEJ, PSEJ
and PDEJ default to 0 on the instance (BSIM-CMG 111.0.0 model code shipped with the kit, parameter
list and junction charge), while the cards leave CJSWGS at its default 0.

## The rule, from the kit's design rules

From the ASAP7 PDK Design Rule Manual, PDK Release 1p7:

| what | rule | value | where |
|---|---|---|---|
| fin pitch | FIN.S.1 (exact) | 27 nm | section 3.3, FIN Design Rules, Table 3.3.1 |
| fin width | FIN.W.1 (exact) | 7 nm | same |
| diffusion (ACTIVE) height | ACTIVE.W.1, ACTIVE.W.2: at least 27 nm, in steps of 27 nm; ACTIVE.FIN.EX.1: 10 nm past the fin (7 + 2 x 10 = 27) | K x 27 nm for K fins | section 3.5, ACTIVE Design Rules, Table 3.5.1 |
| gate length | GATE.W.1 (exact) | 20 nm | section 3.4, GATE Design Rules, Table 3.4.1 |
| gate pitch | GATE.S.1 (exact) | 54 nm | same |
| diffusion between two gates | GATE.S.1 - GATE.W.1 (= GATE.S.2, the least gate spacing) | 34 nm | same |
| diffusion past a stack's last gate | GATE.ACTIVE.EX.2 (at least) | 25 nm | same |
| diffusion end to the next gate | GATE.ACTIVE.S.4 (at least) | 9 nm | same |

The end rules close on the 54 nm grid: 25 nm of diffusion and 9 nm of space fill the 34 nm to the
next gate, which does not cross the diffusion and is the diffusion break. Two diffusions across one
such gate are then 9 + 20 + 9 = 38 nm apart, ACTIVE.S.2B for one net; on different nets two break
gates, 9 + 20 + 34 + 20 + 9 = 92 nm, ACTIVE.S.2A (section 3.5, Table 3.5.1). So:

- a region at a stack's end, where it is contacted, is K x 27 nm by 25 nm;
- a region between two gates is K x 27 nm by 34 nm.

Area = width x length; perimeter = 2 (width + length), the whole rectangle. The gate-side edges are
kept in the perimeter: the model counts them in a term of their own (CJSWGS x Weff0 x NFIN), which
the cards leave at 0, so in PSEJ they are charged at CJSWS instead of not at all. A card that sets
CJSWGS would need them taken out (2 L + W at an end, 2 L between two gates).

| region | area | perimeter | 1 fin | K fins |
|---|---|---|---|---|
| end (contacted) | K x 27 nm x 25 nm | 2 (K x 27 nm + 25 nm) | 6.75e-16 m2, 104 nm | K x 6.75e-16 m2, (54 K + 50) nm |
| half of an inner region | K x 27 nm x 17 nm | K x 27 nm + 34 nm | 4.59e-16 m2, 61 nm | K x 4.59e-16 m2, (27 K + 34) nm |

For example a 10-fin device with one end contacted and the other on a stack's inner node carries
6.75e-15 m2 and 590 nm on the contacted side, 4.59e-15 m2 and 304 nm on the inner side.

## Which region is which

- **Inner node, split half and half.** A node that holds the channel ends (drain or source, which
  the symmetric device does not tell apart) of exactly two devices of one model and nothing else
  (no gate, bulk, port of the subcircuit, subcircuit instance, resistor or capacitor other than a
  wire load Cw_*) is an uncontacted node of a stack: one 34 nm region in all. Each of the two
  devices takes half of it, as wide as its own fins; two devices of unequal width (the DCO unit's
  5-fin enable under its 10-fin data pair) share a region of their mean width. The fine unit's
  `nfin={w}` devices carry the same rule as brace expressions in w.
- **Every other node is a contacted end,** 25 nm for each device on it. That includes a node that
  parallel devices share (the pull-ups of a NAND, a transmission gate's two sides), where a layout
  would merge the two ends into one 34 nm region between the gates: counted as two 25 nm ends it
  carries 50 nm against 34, an upper bound. An inverter's output is two regions, one n and one p.
  Dummies and loads (the DCO's dummy taps, the TDC's tap and clock loads) get their areas as any
  other device; a device with its drain and source tied would too (none in analog/ has them).
- **One finger.** The netlists draw every device as one finger (no nf), so the wide ones (the DCO
  base's 36 and 72 fins, the bias header's 1,000, the TDC's 104-fin dummy load) carry one finger's
  two ends; a fingered layout shares the regions between fingers and has less diffusion a terminal.

## The cards' junction parameters

The kit's cards (ASAP TT, SS and FF models v1.0, 8/3/16) have an empty "junction" section for
every model, nmos_lvt and pmos_lvt included, and set no junction parameter elsewhere (no CJ*, MJ*,
PB*, JS*, SJ* or TCJ* at any corner). The model's defaults stand, the same for nmos_lvt and
pmos_lvt and the same at tt, ss and ff:

| parameter | value | meaning |
|---|---|---|
| CJS = CJD | 5e-4 F/m2 | bottom (area) junction at 0 V |
| CJSWS = CJSWD | 5e-10 F/m | sidewall (perimeter) junction at 0 V |
| CJSWGS = CJSWGD | 0 | gate-edge sidewall |
| PBS = PBD, PBSWS = PBSWD = PBSWGS | 1.0 V | built-in potentials |
| MJS = MJD | 0.5 | area grading |
| MJSWS = MJSWD = MJSWGS | 0.33 | sidewall grading |
| SJS, SJSWS, SJSWGS | 0 | no two-step junction |
| TCJ, TCJSW, TCJSWG, TPB, TPBSW, TPBSWG | 0 | no temperature dependence |
| JSS = JSD | 1e-4 A/m2 | bottom saturation current (about 7e-20 A a fin-end: nothing) |
| JSWS, JSWGS | 0 | |

So the junction capacitance does not move with the corner or the temperature in these cards.

## What it gives

At 0 V, a fin's share of an end region: area 5e-4 x 6.75e-16 = 0.34 aF, sidewall 5e-10 x 54 nm
= 27 aF; each end adds 5e-10 x 50 nm = 25 aF for its two 25 nm edges. An end region of K fins is
then about (27.3 K + 25) aF: 0.052 fF for one fin, 0.30 fF for ten; half an inner region (13.7 K +
17) aF. The sidewall dominates. Reverse-biased by 0.7 V the sidewall falls by (1 + 0.7/1)^-0.33 =
0.84 and the area term by (1.7)^-0.5 = 0.77. One fin's drain is about half the switching input of
a one-fin inverter (0.116 fF at tt: "ASAP7 LVT, one fin, L = 20 nm: gm/ID and current per fin
against overdrive", section "Switching input capacitance, one fin each side").

Each DCO phase carries about 25 fF of junction at 0 V (phase a 25.2, b 26.2, c 25.2 fF: the 32
units' data-pair drains 19.1 fF, the base's 4.0 fF, the fine row's 2.1 to 3.1 fF), besides the
inner nodes of every stack; this is an estimate from the values above, not a run.

## The kit cells

The benches place kit standard cells of their own (drivers, buffers and loads) from the kit's
netlists through benches/kitcells.py: the CDL view for most, the extracted view for the output
buffer bench's driver. Neither view carries junction areas or perimeters: their device lines give
L, W and nfin only (the extracted view adds placement comments and its wires' parasitics). They are
left as the kit ships them, so the kit cells in the benches have no junction capacitance.

## Checked by

tests/test_junctions.py reads analog/*.sp as ngspice does (end-of-line comments dropped, then
continuation lines joined) and fails on a device missing any of the four, a value that does not
read as a number or a brace expression of the subcircuit's parameters, a value not above zero, a
parameter given twice, a stray word, or an area or perimeter off this rule by more than 1 %, shared
or not; tests/cases/junctions_faults.sp holds one device for each of these faults.
