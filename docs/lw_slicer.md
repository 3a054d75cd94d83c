# lw_slicer — clocked slicer with 6-bit capacitive threshold trim

Schematic: `xschem/lw_slicer.sch` (symbol `xschem/lw_slicer.sym`). Bench: `benches/slicer_trim.sp`
(threshold against code, supply current, decision time, kickback); `benches/slicer_noise.sp`
(input-referred noise estimate from `.noise`).

## Ports
`VDDD VSSD IN REF CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D`

| port | function |
|---|---|
| VDDD, VSSD | supply, 1.62–1.98 V |
| IN | signal from lw_gain2's output (out2) |
| REF | reference, VCM2 (about 0.9 V) |
| CLK | 800 kHz; evaluates while high, resets while low |
| TRIM5..TRIM0 | threshold code, TRIM5 = MSB, 0 / VDDD levels; the threshold rises with the code |
| D | 1 when IN − REF is above the threshold; set about 8 ns after the CLK rising edge, held until the next decision |

## Circuit
- Clock buffer: two inverters from CLK.
- Input networks: IN and REF each through a 298 kΩ kit poly resistor (res_high_po_0p35, L = 270 µm)
  to a 0.98 pF kit MIM to VSSD (τ ≈ 0.29 µs). The two networks are identical, so the input pair's gate
  kick lands as a common-mode step on the two MIMs.
- StrongARM: NMOS pair W/L = 1.5/2 µm (about 9 µA a side at tt, Vgs − Vth = 0.23 V at ss, 0 °C with the
  gates at 0.85 V), switch tail, NMOS/PMOS cross-coupled latch, four reset PMOS on P, Q, X, Y.
- Trim: MOS-capacitor units (nfet_01v8 W = 0.42 µm L = 0.15 µm, gate on the integration node; 0.63 fF with
  the channel held at 0 V, 0.31 fF with it at VDDD). Bit k has 2^k units on P (on when TRIMk = 1) and 2^k
  on Q (on when TRIMk = 0), so the code moves load from Q to P while the total stays fixed; 27 units
  always on at P and 27 always off at Q put the zero imbalance near code 18. Each bit has two static
  inverter drivers, sized with the bit (bits 2..5) so that each bit's R_on·C is the same.
- NAND SR latch on X/Y, two-inverter output buffer on D, a dummy inverter on the other latch output.

## Figures (schematic with estimated wire loads; `slicer_trim`)
Sources: REF 0.9 V behind 1 MΩ and a 2 pF kit MIM; IN behind 500 kΩ and a 150 fF kit MIM; CLK with 2 ns
edges through 50 Ω; supply through 10 Ω; D loaded by a kit-transistor inverter.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| thr_c0_mv (code 0) | −38.1 | −30.7 | −44.7 |
| thr_c18_mv (code 18) | −0.75 | −0.69 | −0.69 |
| thr_c63_mv (code 63) | +116.2 | +90.7 | +139.8 |
| lsb_mv (mean step, codes 16..48) | 2.42 | 1.91 | 2.89 |
| local step at codes 17..19 (mV) | 2.18 | 1.75 | 2.58 |
| dnl_max_lsb (steps 7→8, 15→19, 31→32, 47→48) | 0.14 | 0.13 | 0.17 |
| zero_code | 18.34 | 18.39 | 18.26 |
| idd_ua (800 kHz, D toggling every cycle) | 0.196 | 0.165 | 0.499 |
| tdec_ns (CLK pin to D, 1 mV overdrive) | 8.1 | 9.5 | 7.1 |
| kick_in_mv (at the IN pin) | 3.15 | 2.39 | 4.32 |
| kick_ref_mv (at the REF pin) | 1.79 | 1.46 | 2.23 |
| kick_mv (peak of the difference) | 3.71 | 2.86 | 4.92 |

The threshold rises with the code at every corner and grows faster at high codes (the curve is
convex: the step at 47→48 is 20–30 % larger than the step at 15→16). `docs/lw_slicer_trim.png` plots the
measured codes (slicer_trim, schematic, all three corners).

Kickback: the peaks are the ripple at the pins outside the networks while the slicer runs (IN 2 mV
above threshold). The kick is the same charge on both inputs; the two pins differ because their
source impedances differ. The offset that the ripple leaves at the decision instant is inside the
measured thresholds (the search runs with these sources) and is trimmed with the rest.

## Mismatch (by hand, tt_mm, 16 seeds)
Threshold at code 18 with the bench sources: mean +1.1 mV, σ = 3.8 mV (seeds 1..16, `.option seed`,
tt section with mismatch). The span leaves, at slow_cold, 30.7 mV below zero and 90.7 mV above
(budget: 5 mV systematic + 4σ below; the same plus a 41 mV margin above).

## Noise (estimate)
ngspice has no periodic noise analysis; this is an estimate. `.noise` of the input pair at its
evaluation bias point (tt: 9.4 µA a side, drains at 1.4 V) gives 37 nV/√Hz input-referred (white,
100 MHz; 41 nV/√Hz at 10 MHz). Over the integration phase's noise bandwidth 1/(2·10 ns) = 50 MHz this
is about 0.26 mV rms at the slicer input (about 0.65 µV detector-referred); the latch adds a little
after the phase-1 gain. A noisy input therefore sees a threshold smeared by about 0.3 mV rms, against
about 12 mV rms of chain noise at the slicer input.

## Settling
The slicer has no SETTLE line. A step at IN settles through the input network with τ ≈ 0.29 µs (plus
the source's own): two clock periods bring a 100 mV step within 0.1 mV.

## Simulation note
Near the threshold the decision is sensitive to the transient's time step. With 5 ns maximum steps the
decision followed truncation error over a band of tens of mV; the bench forces 0.2 ns steps through the
first 40 ns after each rising CLK edge (a dummy PWL source). Different step schemes (0.2 ns around the
last edge only, around every edge, 0.05 ns everywhere) moved one threshold by up to 1 mV (tt, code 8),
so single thresholds carry about ±0.5 mV of numerical uncertainty; steps between neighbouring codes
agree better (DNL ≤ 0.17 LSB).
