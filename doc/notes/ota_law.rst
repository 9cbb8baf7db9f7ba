Gm law slope below the tail slope
=================================

The tail current of the DAC rises by 1/33 of its code-0 value per code, but Gm
rises by only 0.0275 per code at tt_27C_1v80. The input pair at gm/ID 24.8 to
26.0 is in moderate inversion, so Gm follows the current to a power of about
0.93. Deeper weak inversion hardly helps, because the kit's nfet_01v8_lvt tops
out near gm/ID 30 at L = 1 um. The trim law therefore takes k = 0.0275 from the
fit. With m = 0.0135 it still spans 1.785 with steps of 1.83% to 2.06%.
