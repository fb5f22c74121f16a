model_steps: the bank as built
==============================

The bank was modelled as drawn: a 3.52 um cap_mim_m3_1 unit, bit k with 2^k units, and a 15.05 um C0 on
each timing node. The model takes each node's capacitance at code 0 and each bit's on-minus-off capacitance
from the extracted core at each corner.

Command: ``make model-records`` (the model bench, ``signoff sim signoff/cold_tick.toml model --corner C`` at
tt, slow and fast, then ``python3 -m model.records``), run on 2026-12-23 with the core extracted. The figures
are in doc/model_records.rst, section "Step size against the bank's sizing", row "as built".

===============  =========================
figure           model
===============  =========================
largest step     3.37% (slow, code 0 to 1)
smallest step    1.01%
code 0 at slow   42.85 MHz
code 63 at fast  23.24 MHz
===============  =========================

Both range rows are met, and the row's 2.5% is missed at the low codes of every corner. A binary bank's step
at code 0 is one unit over the node's capacitance, and both range rows together fix that ratio near 3.3%.
