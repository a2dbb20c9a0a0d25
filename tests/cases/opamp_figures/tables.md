This file holds tables for the tests of the generated figures' reader.

# Tables

## Good

Two rows and an escaped bar.

| Corner | Check | Value |
|---|---|---|
| slow | \|systematic\| + 2.3 sigma | 4.18 mV |
| fast | sink |  |

| Second | Table |
|---|---|
| not | read |

## Ragged

| Corner | Value |
|---|---|
| slow | 3.54 | 74.8 |

## Without a table

Words only.

## Header only

| Corner | Value |
|---|---|
