* The cells of bench baseband
* kinrx_core, extracted by the project
* kinrx_core
