# Output buffer bench cost

## Cause

The outbuf bench took 13 to 15 CPU minutes a corner for its 20 mismatch
samples, about 40 s a sample. Each sample ran about 22 transients. Every
duty run started from the operating point and lasted 18 ns, because the
buffer's bias loop settles with a time constant of about 2 ns from a tap
voltage 10 to 45 mV off. Every run also spent about 0.5 s on its operating
point, since forcing only the swing detector's peak node left ngspice to
find the unparked loop by gmin stepping.

## Fix

The buffer now starts each run in the steady state predicted for its code.
After each duty run the bench stores the tap, input, chain, detector and
coil states at the last rise of VCO_P through VCM, together with the drive's
phase there. The next code starts from a linear interpolation of the two
nearest codes run, with the tank drive at that phase and the coil currents
set through the operating point. The tap voltage is linear in the code to
within 0.05 mV (hand runs, nominal sample at tt), so these runs last 4 ns and
read the duty over their last 2 ns. The first code still runs 18 ns from a
mid-rail guess, and the second runs 10 ns from the first code and a slope of
-2.1 mV a code. With every node of the loop forced, the operating point
converges without gmin stepping. Decisions and the idle run start from the
stored state of their code, so the comparator's clock rises at 0.5 ns and
the drive stops after 4 periods. The idle window is still 10 to 20 ns after
the stop.

## Results

Figures over the 20 samples at tt on the schematic (runs ob_tt1 and ob_tt2
against the lead's CI run):

| Figure                 | Before          | After           |
|------------------------|-----------------|-----------------|
| duty_untrimmed_pct     | 48.322 - 49.931 | 48.327 - 49.937 |
| duty_pct               | 49.893 - 50.157 | 49.922 - 50.158 |
| idle_edges             | 0               | 0               |
| CPU minutes            | 13 to 15        | 5.6             |

The untrimmed duty reads 0.004 to 0.007 % higher in every sample. Restarted
runs read 0.01 to 0.03 % above a long run of the same code, and this decays
over more than 10 ns. Its source was not found: the held sampler nodes were
tried as further state and changed nothing. The trimmed code therefore fell
by one step in samples 2, 7 and 14, where a decision lay within that margin.
