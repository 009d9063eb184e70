# Linearity

Slow ramp from 0.55 to 1.1 V on the real-number model, 2200 words at each corner, with the word trimmed to the input at 0.6 and 1.05 V from held inputs. INL and gain come from the model without its noise, and the code noise from the model with it. INL is the largest difference between the trimmed word and the input at the centre of each word's sinc2 window, in percent of the 0.55 V range. Each corner's model is fitted from its extracted-core tables, and the figures come from the model. Made by `make linearity` on 2026-12-26 at b1e54a5.

| corner | words | INL (% FS) | smallest gain (codes/mV) | code noise (LSB12) |
|---|---|---|---|---|
| tt | 2200 | 3.00 | 48.2 | 5.40 |
| ss | 2200 | 2.76 | 41.6 | 4.72 |
| ff | 2200 | 3.24 | 55.8 | 7.46 |
