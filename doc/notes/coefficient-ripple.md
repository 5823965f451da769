# Numerator set over the ripple rule at code 0

The published numerator set (2 5 11 14 17 16 14 10 7 3 1, in A(z)P(z) order) gives 0.458 dB of ideal passband ripple at trim code 0, over the 0.45 dB that every code must stay under so that no code can push the ripple row towards its limit. Its worst alias is -35.25 dB. The first integer search, which held every branch's sample set at 33 or 34 units, found no set with ripple under 0.45 dB at code 0: an exhaustive scan of every set within two units of that one gave 0.451 dB at best.

The cause is the 33-or-34 rule, not the search. With C_D1 = 32 units at code 0 the denominator alone leaves too little room, and only sets whose branch sums differ by up to three units reach a flatter passband.

The fix lets each set hold 32 to 35 units. Three units (168 fF) more on one set, behind the 100 ohm source, move that set's sampling delay by under 20 ps, which is inside the skew budget. The search (`make coefficients`) first scans every set within one unit of the rounded ideal coefficients, then descends by single-unit moves. It returns 1 4 9 14 17 16 14 10 7 4 2 (sets of 33, 33 and 32 units, 290 numerator units a side), with 0.33 to 0.43 dB ripple and -38.8 dB worst alias over the eight codes, and the trim criterion crossing zero near code 1.4. These are ideal-response figures from tcl/response.tcl, not simulation results.
