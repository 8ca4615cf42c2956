# The planted layout fault's build failed in CI: two PCell loads shared one temporary file

**What failed.** In the CI run of the commit after bddb645 (`signoff run signoff/kedra.toml`), the build of the
fault ch3_phases_swapped (`python3 layout/kedra_core.py` on a patched copy) stopped with
`FileNotFoundError: .../sg13g2_pycell_lib/ihp/pnpMPA_code.py`, and signoff counted the fault as an error, so the
run ended SIGNOFF FAIL. The file named is on the machine; the same build had passed in the run before.

**Cause.** The kit's PCell library (`sg13g2_pycell_lib/__init__.py`) preprocesses each PCell module that holds
`#ifdef` lines into `<tempfile.gettempdir()>/<module>_pre.py`, imports it and deletes it; on an error it prints
the traceback with the temporary path replaced by the module's own path. signoff builds the two layout faults at
the same time, so one build deleted `/tmp/pnpMPA_code_pre.py` while the other was importing it. The message named
the kit's file, not the temporary one.

**Fix.** `layout/kedra_core.py` points `tempfile.tempdir` at a private folder (`tempfile.mkdtemp`) while the
library loads and removes the folder after. Checked by three builds started at once: all three wrote the GDS
(before the fix the race needs the two imports to overlap, which a single run does not show).
