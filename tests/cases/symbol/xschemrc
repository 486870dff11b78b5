# xschem settings of the symbol check: xschem's own device library and nothing from ~/.xschem
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
