* Leaf cells with an instance of a cell that does not exist
Xlost lost_a lost_b missing_cell
