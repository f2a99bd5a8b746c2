# Extraction of the core

The core is drawn by layout/core.py and extracted by Magic through `signoff extract
signoff/core.toml core` with its wiring capacitance. `make extract` copies Magic's flat netlist
to build/extracted/core_magic.spice, and layout/reduce_extracted.py writes the netlist that
every channel bench simulates, build/extracted/core_reduced.spice.

## Reduced netlist

Magic writes every finger and every dummy as a device of its own. The kit draws the width and
length offsets of its mismatch model once per instance and does not scale them by m, so fingers
merged as m copies would share one finger's width error. The reducer therefore keeps each finger
as Magic wrote it and removes only devices that carry no current:

- Devices with all four terminals on one net are dropped.
- Dummies (benches/core_roles.py: drain, gate and source on one net, or the gate on a rail with
  both channel ends on rails) that share all four nets are merged into one device with m set to
  their count and the mean of their junction areas.
- Fingers of any other role are merged only when the caller names the role with `--merge ROLE`,
  for devices that no mismatch figure reads. The roles come from the connections, so the rule
  does not depend on Magic's device numbers.

The core needs no `--merge`. Its devices in Magic's netlist of 2026-12-25 (`make all` at commit
cc871a4) fall into these groups of parallel fingers:

| Role | Fingers | Groups on the same four nets |
|---|---|---|
| Input pair (M1, M2) | 32 | 2 of 16 |
| Load (M3, M4) | 12 | 2 of 6 |
| M6 | 101 | 1 |
| Sink (M7) | 140 | 1 |
| Tail (M5) | 8 | 1 |
| ibp diode (MBP) | 4 | 1 |
| ibz diode (MBZ) | 22 | 1 |
| DAC unit cells, steering switches, kit inverters | 412 | 412 of 1 |
| Dummies on ibz (drain, gate and source on ibz) | 2 | 1 |
| Dummies with four terminals on one net | 212 | dropped |

Every group of more than one finger belongs to a matched device except the two dummies on ibz.
The 384 DAC unit cells, the 14 steering switches and the 14 devices of the seven kit inverters
each sit on nets of their own, so naming them would merge nothing. The reducer takes 945 MOS
devices in and writes 732, against 422 with the merged fingers of the previous version.

The drawn range block will bring devices that may be merged (M6b, the boost's output and the range
switch). Their roles must be added to benches/core_roles.py before `--merge` can name them.

Note that Magic hands the diffusion area of a whole net to one device, for example 494 um2 of
source area on one of the ibz dummies and 1.5 nm2 on a dummy on vss. The merged ibz dummies keep
the sum of those areas.

## Mismatch spread against Magic's netlist

We ran the dac and drift benches at the slow corner over 16 seeds on five versions of the core,
on 2026-12-25 with the reducer of commit 6065d95:

```
signoff sim signoff/manpd.toml dac drift --corner slow --samples 16 --seed 5 -j 3 --out build/spread_reduced
```

The other netlists were run with the same command on an uncommitted copy of signoff/manpd.toml
whose core `extracted` key named one of these files in build/extracted:

- core_magic.spice, Magic's netlist
- core_merged.spice, the previous reducer (`git show cc871a4:layout/reduce_extracted.py`)
  applied to Magic's netlist
- core_magic_aligned.spice, Magic's netlist with the 212 dropped dummies and one of the two ibz
  dummies moved to the end of the subcircuit

The schematic row adds `--schematic` to the command above. The figures are read from each
sample's run.log in the folder given by `--out`. The nominal sample without mismatch gave the
same span (19.375 mV) and step error (0.0533 LSB) on every netlist.

| Netlist | MOS in core | Drift min | Drift max | Drift mean | Drift sigma |
|---|---|---|---|---|---|
| Magic's | 945 | 0.106 | 0.278 | 0.216 | 0.058 |
| Reduced, fingers separate | 732 | 0.106 | 0.376 | 0.248 | 0.085 |
| Magic's, dummies moved to the end | 945 | 0.106 | 0.376 | 0.248 | 0.085 |
| Previous reduction, fingers merged | 422 | 0.066 | 0.561 | 0.266 | 0.131 |
| Schematic (`--schematic`) | 421 | 0.100 | 0.364 | 0.239 | 0.064 |

Drift is drift.offset_drift_mv in mV, the change of offset from -20 to 85 C with the code held.
The schematic's count includes the 14 devices of the kit inverters, as Magic's does.

| Netlist | Step error min | max | mean | sigma | Span min | max | mean | sigma |
|---|---|---|---|---|---|---|---|---|
| Magic's | 0.074 | 0.419 | 0.220 | 0.094 | 18.38 | 20.11 | 19.34 | 0.45 |
| Reduced, fingers separate | 0.049 | 0.322 | 0.151 | 0.063 | 18.66 | 19.86 | 19.19 | 0.34 |
| Magic's, dummies moved to the end | 0.049 | 0.322 | 0.151 | 0.063 | 18.66 | 19.86 | 19.19 | 0.34 |
| Previous reduction, fingers merged | 0.063 | 0.315 | 0.156 | 0.059 | 18.59 | 20.17 | 19.31 | 0.55 |
| Schematic (`--schematic`) | 0.055 | 0.244 | 0.145 | 0.052 | 18.82 | 20.08 | 19.38 | 0.35 |

Step error is dac.step_error_lsb in LSB and span is dac.span_mv in mV.

The kit draws its mismatch per instance in the order of the netlist, so dropping the dummies
shifts the draws and the reduced netlist gives a different set of 16 parts than Magic's. With the
dropped dummies moved to the end of Magic's netlist, every other device takes the same draw as in
the reduced netlist, and the two agree sample by sample within 0.0005 mV of drift, 0.0002 LSB of
step error and exactly in span. The small rest most likely comes from the range block, whose draws
follow the core's. The reduction therefore simulates as Magic's netlist does, and the differences
between the first two rows are those of two sets of 16 draws.

Every drift on Magic's and on the reduced netlist lies within +-0.5 mV, and their sigmas of 0.058
and 0.085 mV lie either side of the schematic's 0.064 mV. The merged fingers of the previous
reduction gave 0.561 mV at seed 50007, outside +-0.5 mV, with a sigma of 0.131 mV, 1.5 to 2.3
times that of the separate fingers. Its step error did not widen, because the DAC unit cells were
never merged. Its span has the widest spread of the five (sigma 0.55 mV), as the ibz diode's 22
fingers shared one width offset there, but 16 samples cannot tell that from the draw.

## Run time

Separate fingers cost run time on every bench with the core. Per run at slow, measured from each
run's deck to its log, with up to three runs of this note and other work sharing the machine:

| Netlist | dac run | drift run |
|---|---|---|
| Magic's | 68 to 79 s | 43 to 65 s |
| Reduced, fingers separate | 51 to 87 s | 30 to 47 s |
| Previous reduction, fingers merged | 28 to 31 s | 9 to 17 s |
| Schematic | 30 to 44 s | 12 to 29 s |

doc/timing.md gives the time of a cal run on the reduced netlist.
