* Operating point from the steered state, the ties opened in steps so that each solution starts the next
op
foreach tie 1e4 1e6 1e8 1e10 1e20
  alter rsteerp $tie
  alter rsteern $tie
  op
end
