# Detector bench

`pfd_stage.sp` holds cel_pfd as cel_analog drives and loads it. Both inputs come through 50 ohm and a kit BUFx6f (fb_mmd stands for cel_mmd's output and carries its 1 fF wire), rstb comes through a BUFx2, and pbb, the slip toggles and the detector's inputs each drive 1 fF of wire and a BUFx2 into a flip-flop pin of the logic (0.6 fF and 1 fF of wire). pbb also carries the 6 fF of cel_dco's kp drivers.

The pfd bench (`celbench/pfd.py`, `make pfd CORNER=tt`) writes its own decks around this stage. Each mismatch seed gets its own copies of cel_pfd and of the two input buffers, with a `delvtrand` on every FinFET, because the kit has no mismatch models.

## Running the deck by hand

`pfd.sp` runs the stage without mismatch through a few cycles: fb lagging and leading by 5 ps, a slip of two fb edges with the reference stopped, and the reference edge that ends it. It needs the corner header and the cells as signoff writes them, so run the bench once and then start ngspice in that run's folder:

```
signoff sim signoff/celtileclock.toml pfd --corner tt
cd build/signoff/celtileclock.sim.pfd/spec/pfd/tt
printf 'set num_threads=1\nosdi %s\n' $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi > .spiceinit
ngspice -b ../../../../../../benches/pfd/pfd.sp
```

The deck prints pbb after the first and the second decision (at tt 0.70 V, ref led, then 0 V), fb_set after the lone fb edge (0.70 V) and slip_f_t before and after the second fb edge (0 and 0.70 V). Keep the maximum step at 3 ps or less. Larger steps end in a time step collapse while a latch or the mutex regenerates.
