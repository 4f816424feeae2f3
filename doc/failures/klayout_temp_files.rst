KLayout runs sharing the kit's temporary files
==============================================

The first sign-off run with three faults that redraw the layouts failed the power-down fault's
build: KLayout stopped on ``FileNotFoundError: /tmp/bondpad_code_pre.py`` and then reported no
PCell nmos in SG13_dev. The kit's PCell library writes a preprocessed copy of some of its
modules under a fixed name in the temporary folder, loads it and deletes it, so two KLayout
runs started together (the fault builds run in parallel) delete each other's file.

Each KLayout run of the layout scripts and of the buffer's LVS deck now gets a temporary
folder of its own under build/layout/tmp (``draw.klayout_env``). The next run built all three
faults.
