# Layout builds side by side

A `signoff run signoff/core.toml` once failed one of its two fault builds with `/tmp/via_stack_code_pre.py` missing. The kit's PCell library writes each preprocessed PCell module to the temporary folder under a fixed name and reads it back, so two layout builds that start together (the two layout faults, or `make layout` in two checkouts) can remove or overwrite each other's file.

The library takes the folder from Python's `tempfile.gettempdir()`, so the Makefile now runs `layout/core.py` with `TMPDIR` set to `build/layout/tmp` of its own checkout. Each fault build works in its own copy of the project, so the builds no longer share the file. The CI run on a clean clone of commit 53f0f4a passed both layout faults with this change.
