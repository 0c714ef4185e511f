# Model: pulse tables that count lags from the transmitter's bit

Seen: the parameter measurement fits the front end's pulses with their lags counted from
the transmitter's bit, so the main cursor sits at the channel and front end's bulk delay
(about a dozen lags at typ). The model decides symbol n from `y(n)` and compares it with
sent bit n, so it takes the main cursor to be at lag 0. With the tables as measured,
every decision of the model would look at a bit sent a dozen UI earlier.

Cause: two conventions for the reference instant. The fit's is the transmitter's bit
edge, the model's the main cursor.

Fix: the model bench moves every table (victim and crosstalk, both summers) down by the
lag of summer E's largest sample and keeps that lag as part of the path's delay. The
lane bench adds it back when it places the slicers' sampling instant: symbol n is sampled
at the transmitter's bit edge plus the lag and the phase. The bench stops when a table
would leave the model's lags of -8 to 23 after the move.
