model_steps: every unit cut
===========================

Every bit's on-minus-off capacitance was scaled down in the model of every corner until the largest step at
any corner came to 2.5%. The delays follow the changed ramp slope through the model's delay against slope.

Command: ``make model-records`` on 2026-12-23 (model runs on the extracted core at tt, slow and fast), whose
records generator solves for the scale (``model.records.step_attempts``). The figures are in
doc/model_records.rst, section "Step size against the bank's sizing", row "unit cut".

===================  =========
figure               model
===================  =========
scale of every unit  0.735
largest step         2.50%
smallest step        0.86%
code 0 at slow       42.85 MHz
code 63 at fast      28.21 MHz
===================  =========

The step row is met, but code 63 at fast rises to 28.21 MHz against range_code63's 24 MHz, a binding row that
is met today. The attempt was not adopted.
