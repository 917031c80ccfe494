# Committed views

The files under `views/KIT/` are generated. `make build KIT=...` writes them into `build/KIT/` (generator `navap/build.py`), and they are copied here after a change (`cp build/sky130/*.lef build/sky130/*.spice views/sky130/`). The `rebuilt` check of signoff holds each committed file equal to the one just built, so a stale copy fails CI.
