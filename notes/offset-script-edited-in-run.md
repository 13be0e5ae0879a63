# Offset: a run died when its script was edited under it

A full tt run of the offset bench (`signoff sim signoff/namskewring.toml offset --corner tt`, 2026-12-22)
stopped after its 30 seeds had run, with "benches/offset.sh: line 165: eeds: command not found", and gave
no figure.

Cause: bash reads a script as it runs it, and benches/offset.sh was edited while ngspice ran the seeds;
after the seeds bash went on reading at its old offset in the new file, in the middle of a line.

Fix: no bench script is edited while a run of it is going on; the run was repeated on the unchanged file.
