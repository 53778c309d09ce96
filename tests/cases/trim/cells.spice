* Leaf cells: none, the stand-in top cell holds the whole circuit
