# Spurs at any offset: the record could not read tones near 100 kHz

The model's spur record held 2,048 reference cycles (122 kHz bins), and the mean and a fitted line were taken out before the five-term flat-top window. The window's main lobe reaches 5 bins either side, so everything below about 0.6 MHz was read through it, and a tone at 100 to 150 kHz read from 10 dB low to 5 dB high depending on its phase. A tone of -32 dBc at 120 kHz could read -42 dBc and meet the -40 dBc of spur_any, which is the offset where the limit cycle inside the TDC's zero code once sat at -25 to -30 dBc.

The record now holds 16,384 cycles (15.26 kHz bins), so 100 kHz lies 6.55 bins out, beyond the main lobe, and a tone from 100 kHz up reads within 0.01 dB. Only the mean is taken out, since a fitted line also takes away part of a slow tone, and a run whose fitted drift over the record exceeds 25 ps fails (Model bench, Spurs at any offset). The spur part now costs about 75 CPU-seconds a corner instead of about 13. With the present logic the low offsets read -65 dBc or less at tt and ss_wire2, so the old record had not hidden a failing tone there.
