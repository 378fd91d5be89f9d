* no cells: plan runs of the loop model simulate nothing
