.. ==============================================================================
.. supply_ramp_step.rst  time-step failure while the controller wakes up
.. ==============================================================================

Time-step failure while the controller wakes up
===============================================

The main bench ramps VDD and IBIAS from zero over 20 us, with CLK at full swing and RST_N low, and
times the start-up from the start of the ramp. At ss devices with bcs passives, 1.08 V and -40 C it
stopped with "Timestep too small ... trouble with node ibias" at 7.909 us, with VDD at 0.427 V.

Cause
-----

The stop is numerical. The circuit starts at that crossing.

At 7.909 us the bias block is where 0.43 V of supply puts it. NBIAS (0.313 V) carries the ramped
reference current, while PCAS, NCAS and PBIAS wait for VDD to pass the PMOS threshold. The chain
has no loop that could hold it off: PCAS is a mirror of NBIAS, NCAS a mirror of PCAS, and the PBIAS
branch is switched by NCAS.

The node in the message is only the first node of the deck. A floating-point trap around the OSDI
model calls found the first invalid operation in PSP103, in the output PMOS of the TEST
synchroniser's second flop, with its drain (test_sync) at 2.5e7 V and its gate at 1.7e6 V in the
Newton iterate. The sequence was that of the note on time-step failures at clock edges. A 0.16 us step to
8.07 us converged and was rejected by the truncation-error test, and the retry at 7.93 us started
from that solution and diverged.

Runs with a 20 ns maximum step show why the retry starts so far away. Until VDD reaches about
0.42 V every node of the controller hangs near half the supply on leakage. Between 7.8 and 8.6 us
(0.42 to 0.46 V) all of them resolve to the rails at once, and the flops settle in their reset
state. At -40 C those nodes are tied to the rails by little more than leakage, which leaves Newton
ill-conditioned from a distant starting point.

The following runs of the first 10 us at this crossing all passed the same point: a 20 ns maximum
step, backward Euler, reltol of 1e-3, the bias pin's rppd replaced by an ideal resistor, and
rshunt at 10 GOhm (100 GOhm did not pass). The same deck cut to 40 us also stops at 7.91 us at the
locked corner slow_cold (wcs passives). Its 500 us run passes only because its steps fall
differently.

The whole 500 us run on backward Euler completed at this crossing with startup_us of 50 us,
vout_mv of 249.69 mV and idd_ua of 17.41 uA. At 500 us NBIAS, PBIAS, NCAS and PCAS were within
0.7 mV of the operating point with the supply fully up.

Fix
---

The bench changes, the circuit does not. A zero-height pulse source in series with the supply
ramp puts a breakpoint every 50 ns through the 20 us ramp and none after it. Each breakpoint
restarts the step short, so a rejected step during the wake-up stays close to the accepted
solution. With that alone, the run at slow_cold stopped with the same message at 30.005 us, where
RST_N rises and every flop leaves its reset. RST_N now comes from benches/logic_edge.spice, a
10 ns edge with a breakpoint every 1 ns over it and the 30 ns after it, as the clock has.

Backward Euler for the whole run also passes, but it took 519 s of one core at this crossing,
over the 5-minute bound of a run.

The table below gives the figures of `signoff sim CONFIG main --corner C` with the changed bench,
on the extracted core, and the CPU time of each run. X2 and X3 run from signoff/crossings.toml,
the other corners from signoff/pewtersense.toml. These runs were made on the design of commit
32ff971, before the ripple-reduction loop was added. The figures of the present design are those
of the CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - vout_mv
     - startup_us
     - idd_ua
     - CPU time
   * - tt
     - 249.64
     - 50
     - 17.80
     - 195 s
   * - slow_cold
     - 249.77
     - 50
     - 17.64
     - 199 s
   * - fast_hot
     - 249.34
     - 50
     - 19.11
     - 192 s
   * - X2 (ff, 1.08 V, 85 C, wcs)
     - 249.45
     - 50
     - 18.28
     - 187 s
   * - X3 (ss, 1.08 V, -40 C, bcs)
     - 249.70
     - 50
     - 17.41
     - 190 s

At tt the figures are those of the former bench to the last digit printed, and the run took 159 s
before the change. No log carries an ngspice error.
