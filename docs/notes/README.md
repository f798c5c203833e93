# Design notes

One note for each design failure met, with its cause and fix. Every figure in these notes comes from a
schematic simulation (no block is drawn yet), made on 2026-12-20 with `signoff sim` of the bench and at
the corner that the note names; where a note names a scratch copy of a bench, that copy was used while
the block was sized and is not kept. The figures of record are those of the CI run in the README.
