## Open items

No release is cut while an item below is open. Each stands in the open list of the checkout
(`signoff/pending`) with its reason, and every item that covers a row of the performance table is
named there as well.

<!-- open items -->
