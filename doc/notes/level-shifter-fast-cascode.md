# Level shifter glitch from a cascode gated by its own output

A second mirror cascode, gated by an inverted copy of OUT, was placed beside xcascode so that the mirror would keep pulling until A reached VDDL and OUT had fallen. It removed the slow end of the rise of A.

At ss_cold it made OUT glitch on a rising input. The input inverter is slow there, so INB and with it xpush were still on when A fell and OUT rose. The inverted copy of OUT then opened the second cascode, the mirror pulled A back up, and OUT rose, fell and rose again within about 0.15 us. The same race is built into the shifter, because IN comes from a slow core-rail gate.

The second cascode was dropped. A keeper gated by OUT now completes the rise of A (level-shifter-keeper.md), and it cannot open while OUT is high.
