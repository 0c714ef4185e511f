# Floating hold node in the behavioural latch

The behavioural track-and-hold (a B-source current into 10 fF) left its hold node
without a DC path, and the operating point of benches/lane_behavioural.sp reported a
singular matrix, which korspec.spice rightly treats as a failed run. A 1 Gohm leak on
the hold node gives the path; its 10 us time constant does not disturb a hold of a
few UI.
