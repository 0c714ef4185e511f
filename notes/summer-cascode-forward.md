# Summer: tail cascode and tap pairs forward-biased at slow and cold

The summer's tail cascodes had their bases on vm, one VBE under vcc, while their
collectors sit one VBE and the degeneration drop under the CTLE's output common mode
(vcc - 0.3 V). Their base-collector junctions were forward by 0.46 V at typ and 0.49 V at
slow. The tap pairs, whose collectors hang under the tap cascodes on vq = vcc - 0.27 V,
were forward by 0.31 V at typ and slow.

Fix: a 5 k resistor under the vm diode gives the tail cascodes their own base, vmc, 0.2 V
below vm (the balanced pair keeps vm, so the parked DAC units keep their drain voltage),
and vq rises to vcc - 0.22 V. The summer bench now prints, over its whole run:

| corner | tail cascode VBC | tail cascode VCE min | tap pair VBC | tap pair VCE min | tail drain min |
|---|---|---|---|---|---|
| slow | 0.240 V | 0.594 V | 0.281 V | 0.344 V | 0.566 V |
| cold | 0.273 V | 0.671 V | 0.262 V | 0.542 V | 0.379 V |

The tail NMOS drain is lowest at cold (0.38 V) and stays in saturation there. The tap
cascodes' own junction moves 0.05 V closer to forward and stays under 0.3 V.
