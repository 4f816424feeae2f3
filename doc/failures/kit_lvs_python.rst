The kit's LVS deck under the project's Python
=============================================

Once every target ran in the virtual environment under build/venv, ``make layout`` stopped in
``layout/buffer_deck.py``: the kit's run_lvs.py imports the klayout module, which the project's
own Python does not install, since the project imports it nowhere. The deck was started with
the interpreter of the script that calls it.

The deck now runs in the tools' Python ($PYTHON_EXE, the interpreter that the kit's DRC and LVS
scripts are installed for), and the project's packages stay in build/venv.
