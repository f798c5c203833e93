# Design notes

One note for each design failure met, with its cause and fix. Each note names the bench, corner and
date of the runs that made its figures, and whether the circuit was the schematic or the drawn array
extracted; where a note names a scratch copy of a bench, that copy was used while the block was sized
and is not kept. The figures of record are those of the CI run in the README.
