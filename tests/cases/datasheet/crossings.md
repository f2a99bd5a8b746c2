# Light test note

## Results

Nothing here.

## Light during calibration

- Per uA of light, out at the first strobe moves by -1, -2 and -3 mV at typ, slow and fast.
  Divided by that seed's dark strobe gain (100.5, 200.5 and 300.5), this is an input-referred shift
  of 0.010, 0.020 and 0.030 mV per uA.

| Corner | Seed | Photocurrent | Code | Offset after | Error | Slope | Run |
|---|---|---|---|---|---|---|---|
| typ | 7 | dark | 31 | +0.100 mV | reference | | cal |
| typ | 7 | 1 uA | 31 | +0.100 mV | 0.000 mV | | cal_light |
| typ | 7 | 5 uA | 30 | +0.700 mV | +0.600 mV | | cal_light |
| slow | 7 | dark | 35 | -0.200 mV | reference | | cal |
| slow | 7 | 1 uA | 35 | -0.200 mV | 0.000 mV | | cal_light |
| slow | 7 | 5 uA | 35 | -0.750 mV | -0.550 mV | | cal_light |

## Not run

Nothing.
