# Output buffer bias loop rang at slow and cold

In the outbuf bench at the slow_cold crossing (ss, 1.71 V, -40 C, nominal
sample, schematic) the duty of CLK_OUT swung between 20 and 90 % from one
3 ns window to the next and never settled. The SAR then stopped at code 33
with a duty of 45.2 %. The input inverter's bias is taken from the average of
CLK_OUT through an RC filter, and at this corner the loop gain from the bias
to the output average is highest, so the filter's two poles left too little
phase margin.

The tap cap, which sets the dominant pole, was raised from 8 x 8 um to
16 x 16 um. A 12 x 12 um cap still rang. With 16 x 16 um the duty settles
within 0.03 % by 16 ns at slow_cold, tt, slow and fast (hand runs of the
bench deck at codes 0, 32 and 63), and the bench's duty runs were lengthened
from 12 to 18 ns.

The loop is a ring of five inverters closed through the filter, so it
oscillates at 190 to 350 MHz while VCO_P carries no signal (hand runs with the
input held at VDD/2 through 200 ohm, at tt, slow and fast). With the VCO's
swing at the input it settles, at every corner and crossing of the outbuf
bench.
