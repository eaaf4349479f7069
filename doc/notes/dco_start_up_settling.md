# DCO frequency runs that had not settled

The first DCO frequency runs started the ring from alternate node levels with `uic`, because the operating point of a running ring under the wide header does not converge. The periods then shrank for some 15 periods (from 409 ps to 226 ps at band 11, tt), and the band search and the fit, which stopped after different numbers of periods, disagreed by several percent. The bench then placed the 4.0 GHz target at fine 241, outside the roll-over range.

Two slow nodes were behind it. With `uic` the bank's thermometer lines started at 0 V and had to be charged through the decoder, and vbp had to be pulled from its power-down level by the bias current of about 15 uA, which charges the header's gate in about 10 ns.

The frequency runs now start from an operating point in which the bias is running and the DCO is parked by pd, which converges, and release pd at 50 ps. The period is then within 0.2 ps of its final value after two periods. The loop decks park the DCO the same way; there the bias settles during the preset writes, some 35 ns before the loop closes. The slow bias start stays within the 100 ns that the architecture allows it.
