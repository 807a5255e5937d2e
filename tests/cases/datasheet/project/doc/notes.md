# Probe notes

The probe is a stand-in design for the datasheet generator's test.

## Results

Results of the probe bench at commit 0123abc, schematic ([the open list](../signoff/pending), and
[the results again](#results)).

### Table

| figure | tt |
|---|---|
| ripple | 17.6 mV |

## Later

Nothing here.
