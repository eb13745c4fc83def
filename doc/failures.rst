Design failures
===============

Each entry is a failure met while designing sst_tx, with its cause and the fix that was made.

