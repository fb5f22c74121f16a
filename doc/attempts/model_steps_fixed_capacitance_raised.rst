model_steps: the node's fixed capacitance raised
================================================

Each node's fixed capacitance (C0 with its wiring and the off units) was scaled up in the model of every
corner until the largest step at any corner came to 2.5%. The delays follow the changed ramp slope through the
model's delay against slope.

Command: ``make model-records`` on 2026-12-23 (model runs on the extracted core at tt, slow and fast), whose
records generator solves for the scale (``model.records.step_attempts``). The figures are in
doc/model_records.rst, section "Step size against the bank's sizing", row "C0 and wiring raised".

==============================  =========
figure                          model
==============================  =========
scale of the fixed capacitance  1.477
largest step                    2.50%
smallest step                   0.84%
code 0 at slow                  31.52 MHz
code 63 at fast                 20.72 MHz
==============================  =========

The step row is met, but code 0 at slow falls to 31.52 MHz against range_code0's 42 MHz, a binding row that
is met today. The attempt was not adopted.
