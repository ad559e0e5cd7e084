# Lookup between table nodes at each finger width

The search reads every device from the full table of its finger width: nfet 2, 4, 6, 10 and 17.5 µm, pfet 2, 5, 10 and 17.5 µm, one width strictly inside each of the kit's width bins that it uses. `benches/lookup_points.py` simulates single devices in ngspice at tt and 27 °C at 584 points that lie between the nodes of those tables and writes them to `tests/cases/lookup_points.csv`. `tests/test_lookup_widths.py` reads each point back with `Table.at` at its simulated gm/ID from the table of its finger width. A point holds when ID per µm is within 5% and gm/gds within 10% of ngspice.

Every width is simulated with one finger at sixteen lengths and four gate voltages, at VDS 1.2 V and VSB 0. Each gate voltage lies halfway between two 10 mV steps of the sweep and is chosen from a direct sweep of the device so that gm/ID lands near 4.5, 8, 11.5 and 15 /V. A device of four 2 µm fingers of each kind is added at L = 2.5 µm. Its whole width of 8 µm lies in the kit's 7 to 15 µm bin, so it reads from the 2 µm table only because the kit bins by W/nf.

The kit bins both devices by length as well, with the same bins for the nfet and the pfet. A bin holds L from its lower edge up to, but not including, its upper edge. The test checks these edges against the kit's model files.

| Kit length bin (µm) | Swept lengths in the bin (µm) | Point lengths (µm) |
| --- | --- | --- |
| 0.5 to 0.6 | 0.5 | 0.55 |
| 0.6 to 0.8 | 0.75 | 0.6, 0.7 |
| 0.8 to 1 | none | 0.8, 0.825, 0.85, 0.9, 0.95 |
| 1 to 2 | 1, 1.5 | 1.25, 1.75 |
| 2 to 4 | 2, 3 | 2.5, 3.5 |
| 4 to 8 | 4, 6 | 5, 7 |
| 8 to 20.2 | 8, 12, 16, 20 | 10, 14 |

## Results

The figures below were taken at commit 687b5a5 on the tt, 27 °C tables in `build/tables`. You can regenerate the points and repeat the run with:

    python3 benches/lookup_points.py
    pytest -q -s tests/test_lookup_widths.py

Errors are magnitudes, worst over the points of each width. The columns marked "from 1.25 µm" leave out the lengths below 1 µm.

| Device | Finger width (µm) | Fingers | ID/W | gm/gds | ID/W from 1.25 µm | gm/gds from 1.25 µm | Points missed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet | 2 | 1 | 10.9% | 6.4% | 0.5% | 3.8% | 2 of 64 |
| nfet | 4 | 1 | 5.1% | 13.1% | 0.3% | 5.8% | 15 of 64 |
| nfet | 6 | 1 | 3.8% | 12.5% | 0.6% | 5.1% | 9 of 64 |
| nfet | 10 | 1 | 7.6% | 10.5% | 0.8% | 4.9% | 5 of 64 |
| nfet | 17.5 | 1 | 10.0% | 17.9% | 0.8% | 7.0% | 21 of 64 |
| nfet | 2 | 4 | 0.4% | 0.2% | 0.4% | 0.2% | 0 of 4 |
| pfet | 2 | 1 | 9.1% | 11.0% | 1.0% | 3.0% | 5 of 64 |
| pfet | 5 | 1 | 5.3% | 12.8% | 1.3% | 5.1% | 8 of 64 |
| pfet | 10 | 1 | 3.2% | 20.9% | 1.4% | 5.1% | 14 of 64 |
| pfet | 17.5 | 1 | 4.0% | 21.1% | 1.6% | 5.1% | 15 of 64 |
| pfet | 2 | 4 | 0.4% | 0.1% | 0.4% | 0.1% | 0 of 4 |

From L = 1.25 µm every point holds, and the four-finger devices hold at 0.4%. The 94 points that miss all lie below 1 µm. They are listed in the test as strict expected failures, each with its errors.

| L (µm) | Kit bin (µm) | Points missed | ID/W | gm/gds |
| --- | --- | --- | --- | --- |
| 0.55 | 0.5 to 0.6 | 13 of 36 | 8.2% | 12.7% |
| 0.6 | 0.6 to 0.8 | 12 of 36 | 10.9% | 7.2% |
| 0.7 | 0.6 to 0.8 | 0 of 36 | 4.0% | 3.2% |
| 0.8 | 0.8 to 1 | 18 of 36 | 4.0% | 19.0% |
| 0.825 | 0.8 to 1 | 19 of 36 | 2.9% | 20.1% |
| 0.85 | 0.8 to 1 | 17 of 36 | 2.2% | 21.1% |
| 0.9 | 0.8 to 1 | 12 of 36 | 1.3% | 18.8% |
| 0.95 | 0.8 to 1 | 3 of 36 | 0.7% | 11.9% |

## Length weighting

The lookup reads L in its logarithm between the two swept lengths around a request. The kit's length bins meet without a step in ID or gm/gds, but the slope in L changes at each edge. From 1 µm up the edges at 1, 2, 4 and 8 µm are swept lengths, so the two nodes around a request lie in one bin or on its edge, and the logarithm holds ID/W within 1.6% and gm/gds within 7%.

Below 1 µm the sweep holds 0.5, 0.75 and 1 µm only. The 0.6 µm edge lies between 0.5 and 0.75 µm, and the 0.8 to 1 µm bin holds no swept length, with gm/gds climbing steeply across it. How the device bends in these bins changes from one width bin to the next, so a weighting by L alone cannot hold every width.

One such weighting was tried at commit 55e3cc4. It read a bin without a swept length in 1/L between its own edges, with the 0.75 µm node standing for the 0.8 µm edge. On the first 440 points, which held only 0.9 µm in that bin, the misses fell from 37 at commit 7564667 to 26. Commit 4b63fac added the points at 0.8, 0.825, 0.85 and 0.95 µm, and there the same weighting missed 117 of the 584 points, every one at 0.8 and 0.825 µm among them, with ID/W up to 10.7% high, because the 0.75 µm node carries more current than the device at 0.8 µm. Commit 687b5a5 therefore restored the logarithm, which misses 94. Reading L in 1/L throughout, and reading only the nodes in the request's own bin, were also tried on these points and missed more of them.

The short lengths need swept lengths at the kit's 0.6 and 0.8 µm edges and inside the 0.8 to 1 µm bin, which the full sweep does not have. The search draws only swept lengths, and a fixed size is read from a table swept at its own length, so these misses do not reach a sizing run.

The strict expected failure `test_nfet_gain_between_swept_lengths` in `tests/test_lookup.py` reads L = 1 µm from a table swept at 0.75 and 1.5 µm only. It still fails as expected, because the weighting is unchanged.
