# Lookup between table nodes at each finger width

The search reads every device from the full table of its finger width: nfet 2, 4, 6, 10 and 17.5 µm, pfet 2, 5, 10 and 17.5 µm, one width strictly inside each of the kit's width bins that it uses. `benches/lookup_points.py` simulates single devices in ngspice at tt and 27 °C at 440 points that lie between the nodes of those tables and writes them to `tests/cases/lookup_points.csv`. `tests/test_lookup_widths.py` reads each point back with `Table.at` at its simulated gm/ID from the table of its finger width. A point holds when ID per µm is within 5% and gm/gds within 10% of ngspice.

Every width is simulated with one finger at twelve lengths and four gate voltages, at VDS 1.2 V and VSB 0. Each gate voltage lies halfway between two 10 mV steps of the sweep and is chosen from a direct sweep of the device so that gm/ID lands near 4.5, 8, 11.5 and 15 /V. A device of four 2 µm fingers of each kind is added at L = 2.5 µm. Its whole width of 8 µm lies in the kit's 7 to 15 µm bin, so it reads from the 2 µm table only because the kit bins by W/nf.

The kit bins both devices by length as well, with the same bins for the nfet and the pfet. The test checks these edges against the kit's model files.

| Kit length bin (µm) | Swept lengths in the bin (µm) | Point lengths (µm) |
| --- | --- | --- |
| 0.5 to 0.6 | 0.5 | 0.55 |
| 0.6 to 0.8 | 0.75 | 0.6, 0.7 |
| 0.8 to 1 | none | 0.9 |
| 1 to 2 | 1, 1.5 | 1.25, 1.75 |
| 2 to 4 | 2, 3 | 2.5, 3.5 |
| 4 to 8 | 4, 6 | 5, 7 |
| 8 to 20.2 | 8, 12, 16, 20 | 10, 14 |

A bin holds L from its lower edge up to, but not including, its upper edge.

## Results

The figures below were taken at commit 55e3cc4 on the tt, 27 °C tables in `build/tables`. You can regenerate the points and repeat the run with:

    python3 benches/lookup_points.py
    pytest -q -s tests/test_lookup_widths.py

Errors are magnitudes, worst over the points of each width. The last two columns leave out the lengths below 1 µm.

| Device | Finger width (µm) | Fingers | ID/W | gm/gds | ID/W, L from 1.25 µm | gm/gds, L from 1.25 µm | Points missed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet | 2 | 1 | 10.9% | 9.7% | 0.5% | 3.8% | 2 of 48 |
| nfet | 4 | 1 | 5.1% | 5.8% | 0.3% | 5.8% | 1 of 48 |
| nfet | 6 | 1 | 3.8% | 6.6% | 0.6% | 5.1% | 0 of 48 |
| nfet | 10 | 1 | 7.6% | 6.7% | 0.8% | 4.9% | 3 of 48 |
| nfet | 17.5 | 1 | 10.0% | 7.2% | 0.8% | 7.0% | 4 of 48 |
| nfet | 2 | 4 | 0.4% | 0.2% | 0.4% | 0.2% | 0 of 4 |
| pfet | 2 | 1 | 9.1% | 11.0% | 1.0% | 3.0% | 6 of 48 |
| pfet | 5 | 1 | 5.3% | 12.7% | 1.3% | 5.1% | 4 of 48 |
| pfet | 10 | 1 | 2.9% | 11.9% | 1.4% | 5.1% | 3 of 48 |
| pfet | 17.5 | 1 | 3.5% | 12.1% | 1.6% | 5.1% | 3 of 48 |
| pfet | 2 | 4 | 0.4% | 0.1% | 0.4% | 0.1% | 0 of 4 |

From L = 1.25 µm every point holds, and the four-finger devices hold at 0.4%. The 26 points that miss are listed in the test as strict expected failures, each with its errors. They are all below 1 µm: 13 at 0.55 µm and 12 at 0.6 µm, which lie across the kit's 0.6 µm edge between the swept 0.5 and 0.75 µm, and one pfet point at 0.9 µm (2 µm fingers, gm/ID 15.1 /V, gm/gds 10.2% low).

## Length weighting

The kit's length bins meet without a step in ID or gm/gds, but the slope in L changes at each edge. From 1 µm up the edges at 1, 2, 4 and 8 µm are swept lengths, so the two nodes around a request lie in one bin or on its edge, and reading L in its logarithm holds ID/W within 1.6%.

Below 1 µm the sweep holds 0.5, 0.75 and 1 µm only, and the 0.8 to 1 µm bin holds none of them. gm/gds climbs steeply across that bin. The lookup therefore reads a bin without a swept length in 1/L between its own edges, with the 0.75 µm node standing for the 0.8 µm edge and the 1 µm node for the 1 µm edge. At commit 7564667, which read the same bin in the logarithm of L between 0.75 and 1 µm, the same test listed 37 misses, and gm/gds at 0.9 µm was up to 16.0% high for the nfet and 18.8% for the pfet. At 55e3cc4 the worst gm/gds at 0.9 µm is 9.7% for the nfet and 10.2% for the pfet.

Between 0.5 and 0.75 µm the way the device bends on either side of the 0.6 µm edge changes from one width bin to the next, so no weighting by L alone holds every width. These points need swept lengths at the kit's 0.6 and 0.8 µm edges, which the full sweep does not have. The search draws only swept lengths, and a fixed size is read from a table swept at its own length, so these misses do not reach a sizing run.

## Test `test_nfet_gain_between_swept_lengths`

This test in `tests/test_lookup.py` reads L = 1 µm from a table swept at 0.75 and 1.5 µm only, and it stays a strict expected failure. Its request lies in the 1 to 2 µm bin, which holds the 1.5 µm node, so the new weighting does not apply to it.
