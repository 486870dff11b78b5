# bigflip_sg13g2_n4 on its extracted netlist

bigflip_sg13g2_n4 is the SG13G2 instance: N = 4 flying capacitors of 16 bf_mim_unit each (191.4 pF
at signoff's finger capacitance), ten switch cells and the rectifier, 578.4 by 632.33 um
(docs/layout.md). Every locked row of its specification is stretch in this release, so the
project's own unloaded rows bind it, with SG13G2's V_REC,max of 2.0 V. This note gives the
figures of the same flip, leak, power and unloaded benches as on SKY130, run by signoff on the
project's own extraction of the instance (its rectifier's isolated diodes at their drawn size,
docs/cells_sg13g2.md).

## Figures per corner

`signoff run signoff/bigflip_sg13g2_n4.toml -j 4` on 2026-12-21, on the tree that added the
benches to this configuration. All figures are at signoff's finger capacitance, which the design
review's finding R21 reads about 1.9 times above a field solution, so eta_f and p_ratio read high
(below).

| row | limit | tt | ss_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| eta_f (stretch) | at least 0.58 | 0.6748 | 0.6817 | 0.6734 | 0.6745 |
| eta_err (stretch) | at most 0.05 | 0.0014 | 0.0071 | 0.0012 | 0.0011 |
| t_seq (stretch) | at most 20 us | 3.25 us | 4.02 us | 2.75 us | 2.87 us |
| leak at 85 C (stretch) | at most 2 % | 0.0154 % | 0.0016 % | 0.0873 % | 0.0041 % |
| e_drv (stretch) | at most 200 pJ | 22.5 pJ | 18.5 pJ | 27.9 pJ | 35.3 pJ |
| unloaded_headroom | at least 0.2 V | 0.687 V | 0.503 V | 0.853 V | 0.853 V |
| unloaded_vrec | at most 2.0 V | 1.9986 V | 1.9986 V | 1.9985 V | 1.9985 V |
| area (stretch) | at most 600,000 um2 | 365,740 um2 | | | |

The binding rows hold at every corner, the closest being the unloaded headroom at ss_hot, 0.503 V
against 0.2 V. p_ratio and headroom are not measured by signoff, since the power bench ran to the
end at tt only (below).

## The power bench

A run of the power bench alone at tt (`python3 benches/power.py --cell bigflip_sg13g2_n4 --limits
signoff/bigflip_sg13g2_n4.limits.toml --corner tt`, 118 s of CPU) gave p_fbr_uw = 0.0227 at
0.458 V, p_flip_uw = 0.335 bound-limited at V_REC,max, p_ratio = 14.76 and v_headroom = 0.684 V,
with the block's own flips at eta 0.676 to 0.682 and a drop of 0.608 V. signoff's run at tt gave
the same bench to the end.

At the other three corners the baseline's grid of 0.1 to 0.9 V, set for SKY130, does not suit
this kit. At -40 C the SG13G2 diode drops about 0.75 V, so the bridge's open-circuit voltage lies
near 0.5 V, and the point at 0.7 V decays from 2.44 to 0.28 nW over four periods without meeting
the 1 % rule. At ss_hot the point at 0.5 V stopped at all three maximum steps. The grid needs a
form that follows the kit's drops before p_ratio and headroom can be measured there.

## Not done yet

- `make check-fingers`, which reruns the flip and power benches with the fingers' excess taken off
  each plate, is not built, so no figure here is given at the field value.
- The hand comparisons of the SKY130 note (driver energy, leak, source charge, baseline) are not
  made on SG13G2.
- Each bench's time per corner is in signoff's logs only: the flip bench took 50 to 60 s of CPU,
  the power bench about 105 s at tt, and the leak bench under 3 s. The whole configuration took
  2 min 50 s of wall time and 8.3 CPU-minutes on four cores.
