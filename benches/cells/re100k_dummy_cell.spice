* ------------------------------------------------------------------------------
* re100k_dummy_cell.spice: the dummy cell behind a 100 kOhm reference electrode
* ------------------------------------------------------------------------------
* The dummy cell with 100 kOhm in series with its reference electrode (an implant's RE has tens
* to hundreds of kOhm), the RE pad at the pin, outside that resistance.
* CE -- 10 kOhm -- REC -- (1 MOhm || 1 nF) -- WE;  REC -- 100 kOhm -- RE (pin)
* Bench element (ideal R and C stand for the electrolyte and the electrode, not for the chip).
.subckt re100k_dummy_cell WE RE CE
Rsol  CE REC 10k
Rct   REC WE 1meg
Cdl   REC WE 1n
Rre   REC RE 100k
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends re100k_dummy_cell
