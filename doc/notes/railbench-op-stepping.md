# Rail-cells bench: the operating point at ss_cold under source stepping

With the project's options of `noopiter gminsteps=0`, which leave ngspice only source stepping,
the rail-cells deck's operating point at ss_cold failed ("source stepping failed") and fell back to
a transient operating point, which the bench rejects. Its off stacks carry femtoamps at 0 C, and
the latches, though each is forced by rst_n, meet as a loop only at the full supply. Dynamic gmin
stepping after noopiter crashed ngspice 45 ("corrupted size vs. prev_size", reproducible with an
operating point alone).

The bench's decks add `.option gminsteps=10` after the corner's header: spice3 gmin stepping then
converges at every corner in a few seconds, and every other option of the configuration stands.
