Design failures
===============

Each entry names a failure met while designing, its cause and its fix.
