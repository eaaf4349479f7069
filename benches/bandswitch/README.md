# Band-switch bench

`bandswitch_stage.sp` holds cel_analog as the loop drives it around a band roll-over. Every logic output (band0 to band3, fine0 to fine7, dith, kp0, kp1, n0 to n4, gate_en, rstb) comes from a source through 1 kohm with 2 fF, which stand for the logic's driver and wire, into cel_analog's own kit buffers and wires. clk_out drives the tile's 50 fF clock root, and each net into the logic carries a flip-flop pin and its wire. The detector is held in reset, so pbb is low, and the reference input is tied low through 50 ohm.

The bench (`celbench/bandswitch.py`, `make bandswitch CORNER=tt`) writes its decks around this stage. It takes the roll sequences from the loop filter itself: `tb_roll_sequence.sv` presets each band at a roll point (fine 15 for a roll down, 240 for a roll up) with ki at 0, closes the loop and prints the output word after every fb edge. The deck starts on the word before the roll, and at each fb edge of the roll its control block stops the run at the logic's clock pin (fb_d) and moves the sources of the bits that change there, 70 ps later (the logic's clock-to-output delay), and a further 30 ps for every change that slows the DCO. Each later edge thus comes from the ring as the first half has already moved it.

## Running the deck by hand

`bandswitch.sp` is the bench's deck for the roll down from band 9, fine 15 to band 8, fine 176 at N = 12, as the loop filter made it when the deck was written. It needs the corner header, the cells and the bias point as the bench writes them, so run the bench once and then start ngspice in that run's folder:

```
signoff sim signoff/celtileclock.toml bandswitch --corner tt
cd build/signoff/celtileclock.sim.bandswitch/spec/bandswitch/tt
printf 'set num_threads=1\nosdi %s\n' $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi > .spiceinit
ngspice -b ../../../../../../benches/bandswitch/bandswitch.sp
```

The deck prints the two fb edges of the roll (cel_at1 on the rising edge, which moves the band, and cel_at2 on the falling edge, which moves fine) and writes clk_out, fb_d and the code inputs of cel_dco to bandswitch.txt. `python3 -m celbench.bandswitch --hand-deck benches/bandswitch/bandswitch.sp` writes the deck again from the loop filter's present sequence.
