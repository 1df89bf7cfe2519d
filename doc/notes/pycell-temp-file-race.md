# Layout builds racing on the kit's temporary file

`signoff run signoff/core.toml` builds each fault's layout in its own copy of the project, and with two faults on layout builds the two copies ran layout/core.py at the same time. The kit's pycell library preprocesses its via stack code into a file of fixed name in the temporary folder (via_stack_code_pre.py) and removes it after loading, so the second build found the file gone and stopped with FileNotFoundError. The fault core_track_pitch then counted as a failed build, not a catch.

The layout target now runs the script with TMPDIR set to build/tmp, which is private to each copy.
