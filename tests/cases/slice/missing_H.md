# Slice conventions

## Stated numbers

| name | value | from |
|---|---|---|
| P | 0.46 um | finger pitch |
| strap | 0.48 um | |
| wn_max | 3.36 um | |
| wp_max | 1.50 um | |

## Slice height H

| H | 6.90 um | outside the section, so not read |
