# lw_slicer

lw_slicer is a clocked StrongARM comparator with a 6-bit capacitive threshold trim. On each rising CLK
edge it compares IN with REF plus the trimmed threshold and holds the decision on D until the next one.
The schematic is `xschem/lw_slicer.sch` (symbol `xschem/lw_slicer.sym`). The bench `benches/slicer_trim.sp`
measures the threshold against the code, the supply current, the decision time, the kickback and the
memory, and `benches/slicer_noise.sp` estimates the input-referred noise from `.noise`.

## Ports

The symbol's pin order is `VDDD VSSD IN REF CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D`.

| port | function |
|---|---|
| VDDD, VSSD | supply, 1.62 to 1.98 V |
| IN | signal from lw_gain2's output (out2) |
| REF | reference, VCM2 (about 0.9 V) |
| CLK | 800 kHz clock, evaluates while high and resets while low |
| TRIM5..TRIM0 | threshold code with TRIM5 as MSB, 0 / VDDD levels, the threshold rises with the code |
| D | 1 when IN − REF is above the threshold, set 6 to 9 ns after the rising CLK edge and held until the next decision |

## Circuit

The clock is buffered by two inverters from CLK.

IN and REF each reach the pair through a 1.5 MΩ kit poly resistor (res_high_po_0p35, L = 1350 µm) and a
77 fF kit MIM (6 × 6 µm) to VSSD. With the pair's gate and the neutraliser the pole is about 0.2 µs from a
stiff source. The two networks are identical, so the gate kick lands as a common-mode step on the two gate
nodes during the decision.

Each gate node carries a kick neutraliser, an nfet (W = 1.5 µm as in the pair, L = 1.8 µm) with source and
drain on the buffered clock. Its channel empties at the rising edge while the pair's channel fills, and
fills at the falling edge while the pair's empties. Little net charge is therefore drawn through the
network resistors from lw_gain2's output.

The StrongARM has an NMOS pair of W/L = 1.5/2 µm, a switched tail, an NMOS/PMOS cross-coupled latch and
four reset PMOS on P, Q, X and Y.

The trim is built from MOS-capacitor units (nfet_01v8, W = 0.42 µm, L = 0.15 µm) with the gate on the
integration node. A unit gives 0.63 fF with its channel held at 0 V and 0.31 fF with it at VDDD. Bit k has
2^k units on P, on when TRIMk = 1, and 2^k units on Q, on when TRIMk = 0. The code therefore moves load
from Q to P while the total stays fixed. 27 units always on at P and 27 always off at Q place the zero
imbalance near code 18. Each bit has two static inverter drivers, sized with the bit for bits 2 to 5, so
that every bit has the same R_on·C.

X and Y each drive one identical minimum inverter, and the two inverters set a NOR SR latch. A
two-inverter buffer drives D, with a dummy inverter on the other latch output. X and Y are high at every
reset, so the two buffers are in the same state when a decision starts and X and Y carry equal loads
whatever the previous decision was.

## Figures

The figures below come from `slicer_trim` on the schematic with estimated wire loads. REF is 0.9 V behind
1 MΩ and a 2 pF kit MIM, as VCM2 is. IN is driven behind 2 MΩ and a 25 fF kit MIM, which model lw_gain2's
closed-loop output impedance (2.0 MΩ flat to 1 MHz, from `.ac`). CLK has 2 ns edges through 50 Ω, the
supply is fed through 10 Ω, and D is loaded by a kit-transistor inverter. The time step is guarded as
described under Simulation below.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| thr_c0_mv (code 0) | −38.49 | −30.87 | −45.85 |
| thr_c18_mv (code 18) | −0.30 | −0.21 | −0.43 |
| thr_c63_mv (code 63) | +119.06 | +92.16 | +143.79 |
| lsb_mv (mean step, codes 16..48) | 2.467 | 1.933 | 2.965 |
| dnl_max_lsb (steps 7→8, 15→19, 31→32, 47→48) | 0.139 | 0.122 | 0.154 |
| zero_code | 18.13 | 18.12 | 18.16 |
| idd_ua (800 kHz, D toggling every cycle) | 0.224 | 0.190 | 0.549 |
| tdec_ns (CLK pin to D, 1 mV overdrive) | 7.05 | 8.49 | 6.10 |
| kick_in_mv (at the IN pin) | 3.06 | 2.10 | 4.77 |
| kick_ref_mv (at the REF pin) | 0.15 | 0.13 | 0.18 |
| kick_mv (peak of the difference) | 3.00 | 2.08 | 4.64 |
| hyst_mv (staircase up minus staircase down, code 18) | 0.00 | 0.00 | 0.00 |
| thr_after1_mv (after 12 ones, stiff IN) | +0.017 | −0.034 | +0.063 |
| thr_after0_mv (after 12 zeros, stiff IN) | +0.017 | −0.002 | +0.063 |
| hist_mv (after ones minus after zeros) | 0.000 | −0.031 | 0.000 |

The threshold rises with the code at every corner and grows faster at high codes, so the curve is convex.
`doc/lw_slicer_trim.png` plots the measured codes (slicer_trim, schematic, all three corners).

The memory figures resolve 0.04 mV for hyst_mv (the staircase step) and 0.016 mV for thr_after (seven
bisection steps over ±1 mV). The threshold after a history is found with IN driven stiffly. Behind the
2 MΩ source the network settles with about 0.6 µs, and a 4 mV step keeps about 0.4 mV after one clock.
That residue is the chain's bandwidth and not memory in the slicer. thr_after and thr_c18 differ by a few
tenths of a millivolt because the kick residue at IN depends on the source impedance.

## Kickback

kick_in_mv and kick_ref_mv are the peaks of the ripple at the pins outside the networks while the slicer
runs with IN 2 mV above the threshold. With lw_gain2 itself driving IN (lw_bias, lw_gain2 and the slicer
clocked, run by hand) the ripple at lw_gain2's output is 4.9 mV peak to peak a clock at tt and 7.6 mV at
fast_hot. The same run at tt gave 54.7 mV with the 77 fF networks and no neutralisers, and 12.2 mV with
the former 0.98 pF networks. The ripple is the same every clock, whatever the decision.

## Output latch and memory

An earlier version of the cell drove a NAND SR latch from X and Y directly. The gate capacitance of a NAND
input depends on the latch state, because the series NMOS below it is on or off and its channel is or is
not tied to VSSD. X and Y were therefore loaded unequally according to the previous decision. A staircase
at code 18 (tt, bench sources, 0.25 mV steps) turned that cell to 1 between −0.25 and 0 mV going up and
back to 0 between −1.75 and −2.0 mV going down, which is about 1.75 mV of hysteresis. The identical run
with ideal sources gave 1.75 mV too, and 0.02 ns steps did not change it.

With X and Y buffered by identical inverters the same staircase shows no hysteresis within its 0.25 mV
step, and slicer_trim's 0.04 mV staircase shows none at any corner. The earlier cell in the present
slicer_trim withholds its figures. Its staircase (±0.8 mV) does not come back down across the threshold,
and its thresholds after a history sit at the ±1 mV ends of the bisection bracket. Behind the 2 MΩ
source its 0.98 pF networks (about 2.3 µs) did not follow a ±10 mV square wave at one clock per level.

## Mismatch

Mismatch was not rerun for this cell because the pair is unchanged. The earlier cell gave 3.8 mV σ at
code 18 (tt_mm, 16 seeds). The neutralisers add about C·ΔVth/C_node ≈ 25 fF · 3 mV / 0.15 pF ≈ 0.5 mV σ
at each gate node. That figure is an estimate, and the offset is trimmed with the rest.

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate. `.noise` of the input pair at
its evaluation bias point (tt, 9.4 µA a side, drains at 1.4 V) gives 37 nV/√Hz input-referred in the white
region at 100 MHz and 41 nV/√Hz at 10 MHz. Over the integration phase's noise bandwidth of
1/(2·10 ns) = 50 MHz this is about 0.26 mV rms at the slicer input. Each network adds kT/C on its gate
node, about 0.17 mV rms with about 0.15 pF there, or 0.23 mV rms differential. The total is about
0.35 mV rms (about 0.9 µV detector-referred), against about 12 mV rms of chain noise at the slicer input.

## Settling

The slicer has no SETTLE line. A 100 mV step at IN, fed from the 2 MΩ source model, is within 0.8 mV of
its final value at the second decision after it (2.4 µs), within 0.06 mV at the third (3.65 µs) and within
0.002 mV at the fourth (transient, tt, run by hand). Three clocks must be allowed after lw_gain2 has
settled.

## Simulation

Without a guard the decision near the threshold depends on the transient's time step. For this cell
(code 18, IN behind 500 kΩ and 150 fF, 5-clock bisection runs, run by hand) the threshold with 5 ns
maximum steps was 0.00 mV (tt), 0.02 mV (slow_cold) and 0.88 mV (fast_hot) away from the one found with
0.02 ns steps over the first 40 ns after each edge. The cell with the memory fixed but the former networks
showed 0.29 mV (tt), 0.16 mV (fast_hot) and 0.98 mV (slow_cold), so the step sensitivity did not come from
the memory. The earlier cell, memory included, showed 0.62 mV at tt.

The cheapest guard found that holds the threshold within 0.01 mV of the reference at all three corners,
for both cells, places one point a nanosecond from 1 ns before to 16 ns after each rising edge. That is
18 points a clock (about 50 extra time points a clock), written as one repeating source:

```
VBRK brk 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 1250n 0) r=0 td=499n
RBRK brk 0 1meg
```

`td` is the first rising CLK edge minus 1 ns (499n for an edge at 0.5 µs), and the pattern repeats every
1.25 µs. A guard over only 5 ns after the edge is not enough (0.39 mV off at tt, memory-free cell with the
former networks), while 2 ns points over 20 ns gave 0.005 mV. The former guard of 0.2 ns over 40 ns, about
200 points a clock, is not needed.
