# Probe datasheet

<!-- corners -->

## Performance

<!-- run -->

<!-- rows -->

![eye at tt](../../plots/eye_tt.png)

The [open items](#open-items) close the sheet.

## Notes

<!-- include doc/notes.md#Results -->

## Wire load

<!-- include if present doc/wire_load.md -->

<!-- plots if present plots/wire_load*.png -->

## Open items

<!-- open items -->
