Parallel layout builds break each other in the kit's PCell library
==================================================================

The CI run of ``signoff run signoff/gm_core.toml`` once failed its fault
check because the build of the ``swapped_pair`` copy stopped in KLayout::

    FileNotFoundError: [Errno 2] No such file or directory: '/tmp/SVaricap_code_pre.py'

signoff builds the two fault copies of gm_core (``swapped_pair`` and
``half_tail``) at the same time, and each runs ``make layout``. On loading, the
kit's PCell library writes a preprocessed copy of each module under a fixed
name in the temp folder, imports it and deletes it. When two KLayout runs load
the library at once, one can delete the file that the other is about to
import. The run before had only one gm_core fault, so it never showed.

Copies of the tree drawing the core at once, four at a time, failed once in
16 runs (four rounds, without the fix). With the fix, three copies in one
round and four copies in five more rounds did not fail in 23 runs.

Fix: the Makefile gives every KLayout run its own ``TMPDIR`` (``KLAYOUT_RUN``),
made with ``mktemp -d`` and removed afterwards. Python's temp folder follows
``TMPDIR``, so the library's files no longer meet.
