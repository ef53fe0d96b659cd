Clock ring stopped state
========================

This study is of the first plan's clock ring, a ring of four differential stages. It found the stopped state that the design review records as finding 11, and the plan replaced that ring with a single-ended ring of five stages at 2f and four flops (the architecture, section 1.5), which has no differential stage to latch. The revised phase source is built (the phase source datasheet), and its bench ``clock`` starts it from the DC point, the forced ring and flop states and a ramp of VIN at all 15 corners; its rows stand in ``signoff/pending``. The text below describes the first plan's ring and is kept as the record of that finding.

The clock ring closes four differential stages with one crossing, so its common mode passes four inversions and can latch with p = n in every stage (stages 1 and 3 high, 2 and 4 low, every cell in phase 1). The deck ``benches/studies/clock_ring_stopped.sp`` holds the planned ring as a schematic at tt, 27 C and 1.8 V, with L = 2 um starving devices, L = 0.25 um switches, a 3 uA diode bias, the pair at 0.3 of the main current and 30 fF on each output.
The deck loads no models. You run it with ``make clock-ring-stopped``, which writes a copy into ``build/studies/clock_ring_stopped`` with a ``.lib`` line of the kit's tt section under ``$PDK_ROOT``, next to a ``.spiceinit`` that sets ``ngbehavior=hsa``, ``ng_nomodcheck`` and ``num_threads=1``.
It runs ngspice from each start (``-D start=N``) with the planned pair, then with ``-D pair=12`` and with ``-D small_pair=1``, keeps each log there and prints one line of figures for each run.
Each run lasts 2 us and prints ``edges`` (edges of p1 - n1 in the last 1 us) and ``freq_mhz``.
The results below are from ``make clock-ring-stopped`` on 2026-12-21.

- With ``start=1`` the stopped state is held through the operating point. It stayed for 2 us with 0 edges and p1 = n1 = 1.77 V.
- With ``start=2`` n1 starts 50 mV below p1. The offset decayed and the run gave 0 edges.
- With ``start=0`` the ring starts from its DC point, balanced at 0.768 V on every node. It fell into the stopped state of the other polarity with 0 edges, because the symmetric netlist gave p1 - n1 no seed (at most 7.2 pV).
- With ``start=3`` a differential pattern kicks the ring, which ran at 10.2 MHz (20 edges).
- Adding ``-D pair=12`` (starved pair at 1.2 times the main current) or ``-D small_pair=1`` (stage 1 with an unstarved pair of about 3 times the main current) removed the stopped state. From all four starts the ring then froze with p1 and n1 apart, with 0 edges.

The 12 runs took 58.7 s of wall time and 55.6 s of CPU, so a run takes about 4.6 s, of which 0.51 s to 0.99 s is the transient and the rest loads the kit's models.

The case is right, and at tt the DC start already falls into the stopped state, so a clock bench that starts from the DC point fails there instead of missing it.
The pair's strength cannot remove the state, because a pair strong enough to pull p and n apart at the rails also holds them against the main inverters.
The clock generator must have no stable state with p = n in any stage, for example through a small device that conducts only while a stage's outputs agree (not yet tried).
Its bench must show oscillation from the DC point, from both stopped states and from the 50 mV offset at every corner.
