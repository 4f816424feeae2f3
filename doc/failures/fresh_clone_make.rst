First command on a fresh clone
==============================

``make`` on a fresh clone stopped at once with "layout of balun_core: there is no file
build/layout/balun_core.gds", because the chain target built no layout, and on a machine
without gdstk the layout script could not have run anyway, since only ``.ci/run`` installed
the Python packages. ``make setup`` now installs requirements.txt (once, until the file
changes), every target that needs the packages depends on it, and the chain target builds the
layouts before it simulates.
