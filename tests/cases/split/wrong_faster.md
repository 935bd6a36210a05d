# Split versus unsplit

Hand-written values for tests/split.test.

## tt

| cell | device | rule | split (us) | unsplit (us) | faster | split − unsplit (%) | rule chose faster |
| --- | --- | --- | ---: | ---: | --- | ---: | --- |
| pts_inv_std | M1 | keep | 1.5 | 1.2 | split | +25.00 | yes |
| pts_inv_std | M2 | split | 1.2 | 1.5 | split | -20.00 | yes |

## ss

| cell | device | rule | split (us) | unsplit (us) | faster | split − unsplit (%) | rule chose faster |
| --- | --- | --- | ---: | ---: | --- | ---: | --- |
| pts_inv_std | M1 | keep | 4 | 5 | split | -20.00 | no |
| pts_inv_std | M2 | split | 3 | 3 | unsplit | +0.00 | no |

## Misses

- `pts_inv_std-M1-ss`
- `pts_inv_std-M2-ss`
