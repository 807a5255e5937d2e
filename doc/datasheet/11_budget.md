## Link and power budget

<!-- include doc/budget.md -->
