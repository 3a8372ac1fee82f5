=================================================
Trim bench: libngspice ignores SPICE_USERINIT_DIR
=================================================

1 Failure
=========

The first run of the trim bench under ``signoff sim`` stopped while sourcing
its deck: "Unknown model type psp103va", then "Unable to find definition of
model" for every sg13_lv and sg13_hv device. The same script run by hand in a
scratch folder worked.

2 Cause
=======

signoff loads the kit's OSDI models (PSP103, R3 CMC) through a .spiceinit in the
folder named by SPICE_USERINIT_DIR. The ngspice program reads it from there,
but the shared library reads .spiceinit only from its working folder, which in
the scratch folder happened to hold a copy.

3 Fix
=====

benches/trim.py moves into $SIGNOFF_DIR and copies the .spiceinit named by
SPICE_USERINIT_DIR there before it starts the session.
