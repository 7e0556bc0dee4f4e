# energy_check cases

`buf_8_clkbuf_4_ebufn_2_tt.lib` holds sky130_fd_sc_hd__buf_8, clkbuf_4 and ebufn_2 with the header, cut by
`tools/cut_cells.py` from `lib/tt/usher_wave__tt.lib` of commit 170ad7e. Its edge windows ended when the output
settled and its disable entries took a load share, so the check must fail on it.

`buf_8_clkbuf_4_ebufn_2_tt_whole_edge.lib` holds the same cells cut in the same way from the library that
`usher-wave lib cells.txt --corner tt -o build/` writes now, and the check must pass on it.

`cases.csv` holds two of the cases of `tests/cases/energy_check.csv`, one for each part of the check, so that the
tests run two decks.

    git show 170ad7e:lib/tt/usher_wave__tt.lib > old.lib
    .venv/bin/python tools/cut_cells.py old.lib sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 \
        sky130_fd_sc_hd__ebufn_2 -o tests/cases/energy_check/buf_8_clkbuf_4_ebufn_2_tt.lib --note "..."
    .venv/bin/python tools/cut_cells.py lib/tt/usher_wave__tt.lib sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 \
        sky130_fd_sc_hd__ebufn_2 -o tests/cases/energy_check/buf_8_clkbuf_4_ebufn_2_tt_whole_edge.lib --note "..."

The note is the comment that opens each file.
