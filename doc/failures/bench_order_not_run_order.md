# Bench order that did not set the run order

The configuration's benches were listed longest first, so that the marches and the standby runs would start first on two cores. In the CI run of 31d7897 signoff started the marches, then the penalty, the offset samples, the leakage bench and the SNM samples, and the standby runs only near the end.

Cause: signoff starts the runs in the order of the rows that use them, those of the locked limits file first and then the project's own rows, not in the order of the [[bench]] entries.

Fix: the comment that claimed the order was removed from the configuration. The project's own rows cannot be placed ahead of the locked ones, so the standby runs stay last; the tool notes, which say otherwise, are outside the project.
