# Latch mismatch decks in groups of four

The model's latch offsets first came from one deck of 40 extracted latches, each bisecting its
own offset over eight strobes. That deck alone took 122 s at typical, about 3 s a latch against
1.4 s a latch in a deck of four, and with it the model bench would not have fit in 3 CPU minutes
a corner. Every latch that the bisection brings near its balance point resolves slowly
and at its own instant, and the time step of a shared deck has to follow all of them, so the
cost grows faster than the number of latches.

The bench now runs ten decks of four latches, each with its own seed (21 to 30). A deck of
four costs about 6 s at typical, ngspice's start-up included, so the 40 samples cost about
60 s. Two latches a deck cost more a latch (1.9 s) because of the start-up.
