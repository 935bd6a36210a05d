# Slice conventions

| name | value | from |
|---|---|---|
| P | 0.46 um | finger pitch |
| H | 6.90 um | slice height |
