# ma_spl_mux2_1

## Area

| cell | sites | area (um2) |
|---|---|---|
| ma_spl_mux2_1 | 14 | 17.52 |

## Output levels

| corner | X low (V) | X high (V) | swing (V) | N high (V) |
|---|---|---|---|---|
| ss 100 C 1.60 V | 0.0000 | 1.6000 | 1.6000 | 1.6000 |
| ss -40 C 1.60 V | 0.0000 | 1.6000 | 1.6000 |

Levels are the operating points of every input vector: the highest low, the lowest high, and the lowest high level of the pass node.

## Delay and energy

| corner | arc | rise (ps) |
|---|---|---|
| ss 100 C 1.60 V | A0 to X | 253 |
