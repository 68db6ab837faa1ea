# Review table

The design review's findings (hortherm: design review of the architecture, DR1-DR10) and the second
review's cases, each with the test or run that shows it and its result in this project. "Run" names
the command; results are those of the run named, at the corner named.

| finding | shown by | result |
|---|---|---|
REVIEW_ROWS

## Second review of the plan (cases 1 and 2)

CASE_ROWS
