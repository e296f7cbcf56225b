# Test cases

The text files here are ngspice 45 output, committed so that the tests run without a simulator. Most are written by the decks beside them: run such a deck in this folder with `ngspice -b DECK` to write its files again. The network files come from the model's characterisation deck on the extracted core at tt, as `signoff sim signoff/ctdsm.toml model --corner tt` leaves them in its run folder.

| File | Written by |
|---|---|
| `tian_v.txt`, `tian_i.txt` | `tian_probe.sp` |
| `tian_reversed_v.txt`, `tian_reversed_i.txt` | `tian_probe_reversed.sp` |
| `wrdata_ac.txt`, `wrdata_tran.txt` | `wrdata_formats.sp` |
| `charact_network_vg.txt`, `charact_network_vo.txt`, `charact_network_in.txt` | `benches/model/network.sp` (as `network_vg.txt`, `network_vo.txt`, `network_in.txt`) |

The tests write their synthetic inputs to `generated/`, which is not committed.
