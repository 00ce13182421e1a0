* Operating point with the outputs tied, then the ties opened in steps to 1e20 ohm. This sequence gave the
* working state in the recorded runs; a step does not reliably start from the one before.
op
foreach tie 1e4 1e6 1e8 1e10 1e20
  alter rsteerp $tie
  alter rsteern $tie
  op
end
