# wrdata layout told by column count

A paired wrdata file of two vectors (time, v, time, i) was read without error as a wr_singlescale file of three vectors when three names were passed, with a time column returned as data. The cause is that a paired file of k vectors has the same width as a single-scale file of 2k - 1 vectors, and a file written without wr_vecnames carries no names to check. read_wrdata now rejects a single-scale reading whose even columns all repeat the time column, and compares the names with the header whenever wr_vecnames wrote one. We recommend that benches set wr_vecnames so that a swapped or missing vector is caught by name.
