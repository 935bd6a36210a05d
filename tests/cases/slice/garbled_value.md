# Slice conventions

## Stated numbers

| name | value | from |
|---|---|---|
| P | 0.46 um | finger pitch |
| H | six point nine | slice height |
| strap | 0.48 um | |
| wn_max | 3.36 um | |
| wp_max | 1.50 um | |
