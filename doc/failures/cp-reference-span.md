# cp: UP and DN mismatch over the reference's span

## Seen

The pump's reference icp_ref comes from dl_vi and spans about 0.14 to 0.73 mA over the line's
current law, while the cp bench holds it at 0.3 mA. With icp_ref from an ideal source (`make
pump_span`, schematic, commit 617b2a5, DC operating points at the four sign-off corners), UP falls
short of DN at trim 15 and 1.7 V:

| Corner | 0.15 mA (%) | 0.3 mA (%) | 0.45 mA (%) | 0.6 mA (%) | 0.75 mA (%) |
|---|---|---|---|---|---|
| tt | +0.2 | -6.3 | -24.3 | -33.5 | -34.0 |
| ss_hot | -0.7 | -18.2 | -26.9 | -26.0 | -23.7 |
| ss_cold | +0.7 | -1.8 | -9.9 | -13.9 | -15.1 |
| ff_cold | -0.2 | -1.3 | -12.9 | -28.8 | -39.6 |

Every figure and the other trims and vctrl values are in "Charge pump over the reference's span".

## Cause

Two parts of the UP path run out of headroom as icp_ref rises. The master MR0 has its drain at
gur plus the cascode's VSG, so its VDS shrinks while its VDSAT grows, and it leaves saturation at
0.431 mA at tt, 0.326 mA at ss_hot, 0.538 mA at ss_cold and 0.535 mA at ff_cold. The UP source
units have their drains one switch drop above vctrl, and at trim 15 and 1.7 V they leave
saturation earlier still (MP0's margin is -0.06 V at tt and -0.19 V at ss_hot at 0.3 mA), so the
mismatch moves toward DN as vctrl rises. At the low end the cascode MRC leaves saturation below
about 0.15 mA, where the mismatch stays within 1.4%.

## Fix

No cell has been changed. The pump must see a reference that stays near 0.3 mA over the law, or
MR0, MRC and the UP source units must keep a positive margin up to 0.75 mA at trim 15 and 1.7 V at
every corner. `make pump_span` checks either fix.
