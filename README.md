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

The figures below come from one `signoff run signoff/todsspll.toml`, run by
`bash .ci/run` on a clean clone on 2026-12-22 (the sign-off run). Every block
is simulated from its schematic, since none is drawn yet, with estimated wire
loads. The limits are the specification's. Rows that are not met, and parts
not built yet, are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Lowest band frequency (vco_bands) | at most 3.12 GHz | 2.896 | 2.752 | 3.052 | met |
| Highest band frequency (vco_bands) | at least 3.28 GHz | 3.503 | 3.342 | 3.666 | met |
| Least overlap of adjacent bands (vco_bands) | at least 1 MHz | 48.6 | 41.2 | 54.9 | met |
| Static phase error, 20 mismatch samples (offset) | within +-10 ps | -3.33 to +1.85 | | | met at tt |
| Dead zone D (dz) | at most 156 ps | 83.7 | 148.6 | 57.1 | met |
| Helper idle margin (dz) | at least 0 ps | 60.3 | -9.8 | 56.2 | missed at slow, pending |
| Reference spur (spur) | at most -45 dBc | -50.3 | -40.9 | -49.9 | missed at slow, pending |
| Frequency error in lock (loop) | at most 20 ppm | 0.114 | 0.253 | 0.022 | met |
| Phase drift in lock (loop) | at most 2 ps | 0.021 | 0.040 | 0.006 | met |
| Helper pulses in the last 40 cycles (loop) | none expected | 0 | 0 | 0 | |
| Supply power in lock (loop) | at most 35 mW | 12.34 | 10.98 | 14.17 | met at tt, its only corner |
| VCO phase noise, jitter, lock time, trimmed duty, model agreement, logic and flow | | | | | not built, pending |

The static phase error row runs at tt only, as its samples demand. The
spur is read from the VCO's zero-crossing times over the last 40 locked
reference cycles, and the VCTRL ripple times the measured gain gives -90 to
-93 dBc at every corner. The loop bench starts each corner from the band and
VCTRL that its own probe of the deck finds, with the sampler about 80 ps from
its lock point, and runs 1.2 us. The loop deck holds 912 MOSFETs and takes
about 203,000 time steps, 22 to 23 minutes a corner on one core.

The plots below were made by `doc/plots/make_plots.py` from the sign-off
run's folders: the tuning curves from vco_bands at each corner, and the phase
error and VCTRL of the loop bench at tt, one point a reference cycle.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient at tt](doc/plots/lock_transient.png)

## 3. Use

Two commands do all set-up on a fresh machine. The first runs the main job, the
transistor loop at the typical corner, and prints its lock figures. The second
passes the tests: pytest on the measurement code, then the whole sign-off.

```
make
make test
```

One bench at one corner runs with `make vco_bands CORNER=slow` (also `dz`,
`offset`, `spur`, and `loop` through `make loop CORNER=...`).

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which
CI prints. Python packages (numpy, scipy, control, cocotb, pytest, klayout,
matplotlib) are installed by `make` into `.venv` in the clone.

In the loop bench no logic acts. Its inputs are held at the values that
pll_ctrl holds after handover: BAND at the preset band, TRIM at 32, SSPD_EN
and FLL_EN high, VCTRL_PRESET, FLAG_CLR and CHOP low. The preset band and
VCTRL come from a band probe of the same deck at the same corner.

## 4. Interface to the logic

The analog top level takes its controls from pll_ctrl, which is not built
yet. The signals below carry these meanings, and the logic is to be written
to them.

| Signal | Meaning |
|---|---|
| BAND[3:0] | a set bit switches its capacitor in, so frequency falls as the code rises |
| TRIM[5:0] | code 32 is nominal, and duty rises with the code |
| DUTY_CMP | high when the duty cycle of CLK_OUT is above 50 %, for either value of CHOP, because the detector swaps both its inputs and its output sense |
| SSPD_EN, FLL_EN | enable the sampler's pump and the helper pump; FLL_EN rises only after the PFD has seen reference edges |
| CLK_READY (pll_ctrl output) | set when the loop is locked and the duty trim is final, cleared on loss of lock or recalibration; the converter must wait for it, since LOCKED rises before the trim |

## 5. Files

The folders hold the following.

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file, and pll_analog.spice that connects them |
| benches/ | ngspice decks, and loop_bench.py for the closed-loop benches |
| model/ | waveform reading and the measurement functions |
| signoff/ | todsspll.toml, the locked limits and the pending list |
| doc/ | design review table, design notes, plots |
| tests/ | pytest known-answer tests, cases/, fixtures/, faults/ |
