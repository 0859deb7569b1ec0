# First Q pulse after a reset release during CLK high (open)

**Seen:** when RST_N rises while CLK is high, Q rises at once instead of at the next rising
CLK edge, so its first high pulse lasts only from the release to that edge. The div2 bench
prints it: 1.83 ns for a release a quarter period into the high phase and 2.20 ns for one a
tenth into it, against Tp = 2.5 ns (schematic, tt, 27 C, `signoff sim signoff/moltap.toml div2
--corner tt`). CLK_LOGIC then rises with Q, within a few hundred picoseconds of the release.

**Cause:** X is high in reset (Q = 0), so the evaluate stack is armed, and the foot NE closes
the moment RST_N rises. The divider before the reset foot behaved the same way, because its
stack was already pulling Y down in that phase.

**Effect and handling:** phase_gen re-times Q on the rising CLK edge, so the launch keeps its
full width. The logic, clocked by CLK_LOGIC, sees its first clock edge close to the release of
RST_N and must therefore leave reset through its own synchroniser on CLK_LOGIC rather than
straight from the pin. The runt count of the div2 bench covers the restarts after a clock stop,
not the release.
