# GAPS: figures not yet met

The one list of figures flboost does not meet yet. `.ci/run` prints it; no release is cut while
it holds a row. A row names the figure, the measured value, the target and the issue that owns it.

| figure | measured | target | owner |
|---|---|---|---|
