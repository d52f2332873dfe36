* seven-node RC tree of Figure 6 of "Estimation of Delay, Power, and Bandwidth for On-Chip
* VLSI Global Interconnects", driven at node 1 through the figure's 80 ohm. The values were
* read from the figure's labels; the connections and the place of each capacitor could not be
* read, and were chosen as section 5 of the wire datasheet describes.
r12  1  2  60
r23  2  3  60
r34  3  4  60
r45  4  5  60
r16  1  6  60
r67  6  7  60
c1   1  0  0.5p
c2   2  0  1p
c3   3  0  1p
c4   4  0  1p
c5   5  0  1.2p
c6   6  0  1p
c7   7  0  1.2p
.end
