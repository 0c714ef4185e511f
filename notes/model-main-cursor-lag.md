# Model: pulse tables that count lags from the transmitter's bit

Seen: the parameter measurement fits the front end's pulses with their lags counted from
the transmitter's bit, so the main cursor sits at the channel and front end's bulk delay
(about a dozen lags at typ). The model decides symbol n from `y(n)` and compares it with
sent bit n, so it takes the main cursor to be at lag 0. With the tables as measured,
every decision of the model would look at a bit sent a dozen UI earlier.

Cause: two conventions for the reference instant. The fit's is the transmitter's bit
edge, the model's the main cursor.

Fix: the model bench recentres every table (victim and crosstalk, both summers) so that
its instants count from summer E's largest sample less half a UI, and keeps that delay
as part of the path. The peak then sits at phase 8 and the 16 phases span half a UI on
each side of it. A whole-lag move alone left the peak at phase 0 at typ, where the
phases before the peak could not be reached. The lane bench adds the delay back when it
places the slicers' sampling instant. The bench stops when a table would leave the
model's lags of -8 to 23.
