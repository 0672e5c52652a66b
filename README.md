# todsspll

todsspll is a 3.2 GHz integer-N sub-sampling PLL on SKY130 at 1.8 V, the
sampling clock of a 3.2 GS/s converter. It multiplies a 200 MHz reference by
16. A current-reuse LC VCO is phase-locked by a transmission-gate sub-sampler
whose gated transconductor pump drives a passive loop filter, so no divider is
in the locked path. A frequency-locked helper (divide-by-16, a PFD with a dead
zone and a 0.8 mA pump) pulls the VCO into the sampler's capture range and then
idles. A 4-bit MIM bank sets the band and a pfet varactor tunes within it. The
output is an AC-coupled inverter buffer with a 6-bit duty trim into the
converter's 50 fF clock load.

## 1. Block diagram

The diagram below shows the analog blocks of `analog/pll_analog.spice` and the
nets between them.

```
 REF_IN -> ref_buf -REFB-+-> ref_div2 ---------------------------> CLK_LOGIC
                         |
                         +-> pulser -STRB/STRBB/STRBD-> sspd <-VCO_P/VCO_N-+
                               | PUMP                    | VS_P/VS_N        |
                               +----------------------> gm_pump            |
                               | REFP                    | (SSPD_EN)        |
                               v                         v                  |
          DIV -> pfd_dz -UPD/DND-> helper_cp ------> VCTRL -> loop_filter   |
           ^       |                 (FLL_EN)          |                    |
           |       +-> HELPER_FLAG                     v                    |
        div16 <-VCOD- div_buf <-- VCO_N ----- vco_core + cap_bank + coil ---+
           |                                  (BAND[3:0])                   |
           +-> cnt_div4 -> CNT_CLK             VCO_P -> out_buf -> CLK_OUT --+
                                                       (TRIM[5:0])    |
                                bias: IB_GM, IB_CP, IB_CMP, VMID      v
                                                 duty_det -> DUTY_CMP (CHOP)
```

## 2. Results

The figures below, except the dz bench's rows, come from one `signoff run
signoff/todsspll.toml`, run by `bash .ci/run` on a clean clone on 2026-12-24
(the CI run of the work on the acquisition and the margin). Every block is simulated from its schematic, since none is
drawn yet, with estimated wire loads. Lock time, crossover, margin and the
sequences come from the loop model with gains measured on the schematic in
the same run. The dz, offset and outbuf benches drive their blocks from the
VCO core with its coil and loads and from the bias block. The dz bench
simulates the kit's standard cells inside the blocks as drawn, and its
rows come from the CI run of the work on the replica (`bash .ci/run` on a
clean clone on 2026-12-26), after pfd_dz's replica was rebuilt of the
project's own devices; the other benches take the kit's plain netlists (see
below), and their rows come from the run of 2026-12-24, before the replica
was rebuilt. The loop bench's
frequency error, drift and helper pulses come from its settling run
(behavioural VCO and dividers), and its spur and power from ten transistor
cycles. The limits are the specification's, except the rows marked as the
project's own. Rows that are not met, and parts not built yet, are listed in
`signoff/pending`.

| Row (bench) | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Lowest band frequency (vco_bands) | at most 3.12 GHz | 2.900 | 2.758 | 3.052 | met |
| Highest band frequency (vco_bands) | at least 3.28 GHz | 3.478 | 3.327 | 3.631 | met |
| Least overlap of adjacent bands (vco_bands) | at least 1 MHz | 47.3 | 42.4 | 51.0 | met |
| Least swing, VCTRL 0 to VDD (vco_bands, own row) | at least 0.8 V | 1.175 | 0.830 | 1.458 | met; 0.866 at slow, -40 °C |
| Worst device voltage, VCTRL 0 to VDD (vco_bands, own row) | at most 1.95 V | 1.827 | 1.736 | 1.915 | met; 1.778 at slow, -40 °C |
| K_vco greatest over least in the window (vco_bands, own row) | at most 2 | 1.53 | 1.64 | 1.47 | met; 2.54 at slow, -40 °C, pending |
| Least off-bit switch node (vco_bands, own row) | at least 0.1 V | 0.361 | 0.455 | 0.277 | met; 0.412 at slow, -40 °C |
| VCO drift, 100-150 to 150-200 ns (vco_bands, own row) | at most 0.1 ppm/ns | 0.046 | 1.2e-11 | 0.046 | met; 1.2e-11 at slow, -40 °C |
| Helper pump current from the bias (pump_bias, own rows) | 0.6 to 1.0 mA | 0.759 to 0.810 | 0.759 to 0.823 | 0.778 to 0.840 | met; 0.617 to 0.686 at slow, -40 °C |
| Static phase error, 20 samples at VCTRL 0.4, 0.9, 1.4 V (offset) | within ±10 ps | -5.30 to +3.50 | -8.62 to +4.84 | -3.01 to +4.38 | met |
| Dead zone D, half-width of the helper pump's zero-charge window (dz, kit cells as drawn) | at most 156 ps | 95.3 | 116.3 | 85.8 | met; 113.1 at slow, -40 °C |
| Helper idle margin (dz, kit cells as drawn) | at least 0 ps | 55.8 | 39.2 | 50.7 | met; 41.4 at slow, -40 °C (own row) |
| Helper idle margin, 8 samples (dz, kit cells as drawn, own row) | at least 0 ps | 34.1 to 57.4 | 2.7 to 32.2 in six; no value in two | 41.6 to 70.8 in five; no value in three | not met, pending: the divider slips in two samples at slow, and at fast the operating point fails in two samples and runs to the time limit in one |
| Reference spur, ten transistor cycles held in lock (loop) | at most -45 dBc | -52.4 | -49.1 | -48.2 | met |
| Spur of the sampler's tank load, open loop (sampler_load, own row) | at most -45 dBc | -52.2 | -48.8 | -47.4 | met |
| Duty after trim, 20 samples (outbuf) | 49 to 51 % | 49.96 to 50.22 | 49.82 to 50.06 | 49.92 to 50.32 | met, trimmed at each corner (note below) |
| Duty before trim, 20 samples (outbuf, stretch) | 48 to 52 % | 48.37 to 50.18 | 49.41 to 51.43 | 48.46 to 50.14 | met |
| CLK_OUT edges with the VCO still (outbuf, own row) | 0 | 0 | 0 | 0 | met |
| Frequency error in lock, settling run (loop) | at most 20 ppm | 4.01 | 4.90 | 0.007 | met |
| Phase drift in lock, settling run (loop) | at most 2 ps | 0.64 | 0.76 | 0.09 | met |
| Helper pulses in the last 40 cycles (loop, own row) | 0 | 0 | 0 | 0 | met |
| Supply power in lock, transistor cycles (loop) | at most 35 mW | 14.31 | | | met at tt, its only corner |
| Model against transistors on a 15 ps step in lock (loop) | at most 20 % | 2.4 | 25.4 | 13.1 | pending at slow |
| Lock time, every start locked (model) | at most 3 us | 2.27 | 2.75 | 2.27 | met; 2.92 at slow, -40 °C |
| Crossover (model, own rows) | 3.2 to 4.8 MHz at tt, 2.8 to 5.2 elsewhere | 3.99 | 4.16 | 3.23 | met; 4.25 at slow, -40 °C |
| Phase margin with the pull, lag and memory (model, own row) | at least 50° | 55.2 | 51.4 | 54.8 | met; 52.2 at slow, -40 °C |
| Failed handovers and slips of 26 (model, own row) | 0 | 0 | 0 | 0 | met; 0 at slow, -40 °C |
| Flag's trip less the pump's first charge (model, own row) | at most 0 ps | -2.5 | -2.5 | 0 | met; 0 at slow, -40 °C |
| Failed cases of 27 (logic) | 0 | 0 | | | met |
| VCO phase noise, jitter, flow | | | | | not built, pending |

The duty rows are trimmed at each corner. The trim holds at the supply and
temperature at which the SAR ran, and a relock keeps it. A code trimmed at
27 °C and 1.8 V fails 49 to 51 % at 125 °C and 1.71 V. Writing RESTART trims
again, after a new band search and lock.

The dz bench reads the helper's dead zone from the charge that helper_cp
moves into VCTRL in each reference cycle, with pfd_dz and the divider driven
by the VCO core against a sliding reference. The pump's chains swallow the
narrowest UPD and DND pulses, so its zero-charge window is wider than the
PFD's pulse-free one. The window's edges are where the charge of a cycle
reaches 4 fC. The table below gives the window on the VCO's phase against
the sampler's hold, where the sampler locks at 0: the hold meets the VCO's
rising crossing. The helper's error there (DIV less pfd_dz's REFD) is
lock_error_ps. The loop bench's transistor cycles print the same figure at
their own lock as cycles_lock_error_ps, on the kit's plain netlists: 8.15,
17.55 and -12.16 ps at tt, slow and fast in the CI run of the work on the
replica. pfd_dz's REFP replica is built of the project's own devices, as the
divider's retimer is, so the lock point stays within 20 ps of the window's
centre at every corner with the kit's cells as drawn (note on the replica
with the kit's cells as drawn). dz bench in the CI run of the work on the
replica, schematic, kit cells as drawn.

| Figure (ps) | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| Down edge, up edge | -90.2, +100.4 | -117.1, +115.4 | -66.1, +105.6 | -111.3, +114.9 |
| Half-width D | 95.3 | 116.3 | 85.8 | 113.1 |
| Sampler's lock point from the centre, o | -5.1 | 0.8 | -19.8 | -1.8 |
| Helper's error at the lock point | 5.9 | 14.9 | -14.5 | 15.9 |
| First DND pulse, first UPD pulse | -74.8, +89.3 | -92.6, +80.9 | -55.0, +93.5 | -81.7, +87.7 |

The model's helper pulse is |h| - D wide, with D fitted to the UPD and DND
widths of the model bench's sweep and o the helper's error at the pump's
charge zero. A pulse moves charge only from c_up or c_down beyond D, the
first charge of the flag fixture (pfd_dz into helper_cp, 2.5 ps steps) less
that fixture's own D. HELPER_FLAG sets from copies of the pump's input
chains, at m_up and m_down beyond D, so the SLIP bit trips at +(D - o + m_up)
for a late VCO and -(D + o + m_down) for an early one. The table below gives
these figures (model bench, runs r38a/model_tt, r38a/model_slow and
r38a/model_fast of the work on the replica, schematic, the kit's plain
netlists; the slow, -40 °C column comes from the run at slow; the CI run of
the work on the replica printed the same trip points).

| Figure (ps) | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| D | 6.3 | 14.5 | 10.9 | 16.9 |
| o | 9.5 | 6.6 | -20.0 | 11.2 |
| c_up, c_down | 76.8, 74.3 | 89.9, 84.1 | 67.0, 63.1 | 87.7, 83.1 |
| Model's charge window | +73.5, -90.1 | +97.8, -105.2 | +98.0, -54.0 | +93.3, -111.2 |
| m_up, m_down | 81.8, 76.8 | 99.9, 86.6 | 69.5, 65.6 | 90.2, 85.6 |
| SLIP trips at | +78.5, -92.6 | +107.8, -107.7 | +100.5, -56.5 | +95.8, -113.7 |

The supply power of the locked loop at tt is split below. The VCO core, the
helper and the bias are measured apart. The rest (reference path, sampler,
gm pump, dividers, output buffer and duty detector) is the loop's total less
those three.

| Block | Power at tt (mW) | Run |
|---|---|---|
| VCO core in the lock band at VMID | 6.28 | model bench, CI run above |
| pfd_dz and helper_cp, idle with FLL_EN high | 1.86 | helper_pump, run model/hp_tt2 of this work |
| bias | 0.24 | pump_bias, CI run above |
| rest | 5.93 | loop total 14.31 less the above |
| whole loop in lock | 14.31 | loop, ten transistor cycles in lock, CI run above |

The helper pump steers its 0.8 mA rather than switching it off, so it idles
at 1.74 mW, against 0.5 mW that the first power budget gave the helper.

The gm pump is a degenerated pair with a 33 kOhm source resistor, folded
into legs of +-120 uA, so its charge limit is set apart from its gain (notes
on the degenerated pump and on the charge limit at fast). The model carries
the sampler's pull on the tank, the varactor's lagging part and the pump's
memory of the previous period, each measured by the model bench at the
corner, and the loop bench's comparison uses the same gain set. HELPER_FLAG
sets from copies of the helper pump's input chains, so a flagged period
always moves charge and no acquisition parks, and the flag fixture prints the
gap from the flag's trip point to the pump's first charge. CLK_READY falls
within 30 ns of the flag in lock. The logic bench passes all 27 cases.
The crossings are recorded in `doc/notes/crossings.md`.

## 3. Use

Two commands do all set-up on a fresh machine. The first runs the main job, the
transistor loop at the typical corner, and prints its lock figures. The second
passes the tests: pytest on the measurement code, then the whole sign-off.

```
make
make test
```

One bench at one corner runs with `make vco_bands CORNER=slow` (also `dz`,
`offset`, `sampler_load`, `outbuf`, `model`, `helper_pump`, `pump_bias`, and `loop` through
`make loop CORNER=...`, which prints each stage and the simulated time as it
goes). `make logic` runs the cocotb bench of pll_ctrl, `make logic_synth` its
Yosys synthesis, and `make vco_crossings`, `make dz_crossings`,
`make offset_crossings`, `make pump_bias_crossings` and `make loop_slow_cold`
the crossings of `benches/crossings.toml`, which CI does not run.

The dz bench (`benches/dz_bench.py`, which runs the deck `benches/dz.sp`)
simulates the kit's standard cells inside the blocks as drawn: `make
extracted`, which `make dz`, `make dz_crossings` and `make signoff` run
first, has `signoff extract` write Magic's extraction of each kit cell that
the blocks instantiate into `build/extracted`, with junction areas and
wiring, and the bench includes those netlists ahead of the blocks. The other
benches (vco_bands, offset, sampler_load, loop, outbuf, model, helper_pump
and pump_bias) take the kit's plain netlists, without junction areas or
wiring; `signoff/pending` lists that as kit_cells_as_drawn. The project's
own devices carry their junction areas in every bench.

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
CI prints. Python packages (numpy, scipy, control, cocotb, pytest, klayout,
matplotlib) are installed by `make` into `.venv` in the clone. The logic
bench needs Icarus Verilog (`iverilog`, `vvp`), which CI installs when it is
missing.

In the loop bench no logic acts. Its inputs are held at the values that
pll_ctrl holds in lock: BAND at the preset band, TRIM at 32, SSPD_EN and
FLL_EN high, VCTRL_PRESET, FLAG_CLR and CHOP low. The preset band and VCTRL
come from a band probe and free runs of the same deck at the same corner.
`make loop` runs the whole transistor loop from the presets until its last
40 reference cycles have settled (`LOOP_CLOSED=1`), and reads the reference
spur from its last 10 cycles. CI runs the specification's two runs in its
place at every corner, because the closed loop took about 26 CPU minutes a
corner at a 9 MHz crossover and a 4 MHz loop settles about twice as slowly
(an estimate: the closed loop on the 4 MHz pump has not been timed). They are listed below with the figures that each
gives.

| Run | Circuit | Figures |
|---|---|---|
| settling | behavioural VCO and ÷16 fitted to the band probe, the free runs and the tank's level at the corner; transistor reference path, pulser, sampler, pumps, PFD, filter and bias; from the preset codes and a -45 ps phase error until its last 40 cycles have settled | freq_error_ppm, phase_drift_ps, helper_pulses_lock, and the sampler's lock point and gain |
| transistor cycles | whole deck from the presets with VCTRL at the lock value: 10 cycles at the settling run's lock point, then 10 after a 15 ps reference phase step | ref_spur_dbc and power_mw, the VCO periods a reference period, the helper's error at the lock point (cycles_lock_error_ps), the step's correction, and model_error_pct against the model from the same start |

The spur is printed only where the 10 cycles at the lock point stayed within
1 ps of their mean. The bench fails where a reference period holds other than
16 VCO periods or the step's correction has the wrong sign. The sampler_load bench
runs the reference path, the sampler and the VCO with the tank's loads open
loop, with VCTRL forced and SSPD_EN low, from the same kind of presets, so
that its spur comes from the sampler's load on the tank alone.

## 4. Interface

pll_ctrl (`logic/`) drives the analog top level and takes its clocks and flags
from it. Its ports are listed below. Every output is a flop output with an
asynchronous reset and a defined value while RST_N is low.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| CLK_LOGIC | in | | logic clock, the reference divided by two (100 MHz) |
| RST_N | in | async | reset, active low, released through a two-stage synchroniser |
| CNT_CLK | in | own clock | f_vco/64, clocks the band counter and the reference monitor |
| HELPER_FLAG | in | async | sticky flag of helper pulses wider than the dead zone |
| DUTY_CMP | in | async | high when the duty cycle of CLK_OUT is above 50 %, for either value of CHOP |
| ADDR[2:0], WDATA[7:0], WE | in | CLK_LOGIC | register bus |
| RDATA[7:0] | out | CLK_LOGIC | read data, one cycle after ADDR |
| BAND[3:0] | out | CLK_LOGIC | bank code; a set bit switches its capacitor in, so frequency falls as the code rises |
| TRIM[5:0] | out | CLK_LOGIC | duty trim; code 32 is nominal and duty rises with the code |
| VCTRL_PRESET | out | CLK_LOGIC | holds VCTRL at VMID during start-up, the band search, every failed state and a lost reference |
| FLL_EN | out | CLK_LOGIC | enables the helper pump; it stays high in lock, where the helper idles in its dead zone, and low in every failed state |
| SSPD_EN | out | CLK_LOGIC | enables the sampler's pump (handover) |
| FLAG_CLR | out | CLK_LOGIC | clears HELPER_FLAG in the first cycle of each lock window |
| CHOP | out | CLK_LOGIC | swaps the duty detector's inputs and output sense |
| LOCKED | out | CLK_LOGIC | loop locked on the sampler |
| CAL_FAIL | out | CLK_LOGIC | a calibration step failed, cause in STATUS |
| CLK_READY | out | CLK_LOGIC | locked and trimmed, quiet since the last window judged quiet; falls on the third CLK_LOGIC rise after HELPER_FLAG in lock (at most 30 ns) and returns after the next quiet window; the converter must wait for it, since LOCKED rises before the trim |

The register map is given below. Writes take effect on the rising CLK_LOGIC
edge with WE high, and reads return one cycle after ADDR.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CONTROL | read/write | [0] RESTART (write 1, reads 0), [1] MANUAL, [7:4] MANUAL_BAND |
| 1 | STATUS | read, SLIP write 1 to clear | [0] LOCKED, [1] CAL_FAIL, [2] CLK_READY, [3] SLIP, [4] STUCK, [5] ACQUIRE_TIMEOUT, [6] COUNT_MISS, [7] TRIM_FAIL |
| 2 | STATE | read | [2:0] sequencer state |
| 3 | BAND | read | [3:0] band in use |
| 4 | COUNT_LOW | read | [7:0] of the last window count |
| 5 | COUNT_HIGH | read | [3:0] count bits [11:8] |
| 6 | TRIM | read | [5:0] trim code in use |
| 7 | MONITOR | read, write 1 to clear | [0] REF_LOST, the reference monitor has held the sequencer in reset |

A reference monitor clocked by CNT_CLK holds the sequencer in reset within
23.3 reference periods of the last CLK_LOGIC edge (20 in lock), sets REF_LOST,
and lets the sequence restart from the band search when the reference returns.
REF_LOST survives the hold and is cleared by writing one or by RST_N. The
sequence, the band search, lock detection, the reference monitor, the duty SAR
and the constants are described in `logic/README.md`.

## 5. Files

The folders hold the following.

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file, and pll_analog.spice that connects them |
| logic/ | pll_ctrl in SystemVerilog, one module a file, its cocotb bench and synthesis script |
| model/ | the sampled z-domain loop model, its sequencer and the duty SAR function |
| measure/ | waveform reading and the measurement functions of the benches |
| benches/ | ngspice decks and the command benches (loop, sampler_load, model, outbuf, logic) |
| signoff/ | todsspll.toml, the locked limits and the pending list |
| doc/ | design review table, model description, design notes, plots |
| tests/ | pytest known-answer tests, cases/, fixtures/, faults/ |
