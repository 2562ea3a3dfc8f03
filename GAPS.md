# Gaps: figures not yet met

One row per figure that misses its bound, with its measured value. A check
whose figure misses passes only while its row is here; a met figure with a
row fails. No release is tagged while this table has a row.

| id | figure | bound | measured |
|---|---|---|---|
