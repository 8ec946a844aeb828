* extra wire load on the array for the load sensitivity run (--at wire_extra=0.2 is 20%)
xwxbl0 xdut.xarray.xcol0.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb0 xdut.xarray.xcol0.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc0 xdut.xarray.xcol0.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl1 xdut.xarray.xcol1.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb1 xdut.xarray.xcol1.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc1 xdut.xarray.xcol1.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl2 xdut.xarray.xcol2.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb2 xdut.xarray.xcol2.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc2 xdut.xarray.xcol2.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl3 xdut.xarray.xcol3.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb3 xdut.xarray.xcol3.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc3 xdut.xarray.xcol3.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl4 xdut.xarray.xcol4.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb4 xdut.xarray.xcol4.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc4 xdut.xarray.xcol4.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl5 xdut.xarray.xcol5.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb5 xdut.xarray.xcol5.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc5 xdut.xarray.xcol5.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl6 xdut.xarray.xcol6.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb6 xdut.xarray.xcol6.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc6 xdut.xarray.xcol6.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl7 xdut.xarray.xcol7.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb7 xdut.xarray.xcol7.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc7 xdut.xarray.xcol7.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl8 xdut.xarray.xcol8.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb8 xdut.xarray.xcol8.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc8 xdut.xarray.xcol8.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl9 xdut.xarray.xcol9.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb9 xdut.xarray.xcol9.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc9 xdut.xarray.xcol9.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl10 xdut.xarray.xcol10.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb10 xdut.xarray.xcol10.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc10 xdut.xarray.xcol10.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl11 xdut.xarray.xcol11.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb11 xdut.xarray.xcol11.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc11 xdut.xarray.xcol11.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl12 xdut.xarray.xcol12.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb12 xdut.xarray.xcol12.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc12 xdut.xarray.xcol12.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl13 xdut.xarray.xcol13.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb13 xdut.xarray.xcol13.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc13 xdut.xarray.xcol13.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl14 xdut.xarray.xcol14.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb14 xdut.xarray.xcol14.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc14 xdut.xarray.xcol14.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxbl15 xdut.xarray.xcol15.bl 0 cparasitic c={wire_extra*9f + 1e-18}
xwxblb15 xdut.xarray.xcol15.blb 0 cparasitic c={wire_extra*9f + 1e-18}
xwxvddc15 xdut.xarray.xcol15.vddc 0 cparasitic c={wire_extra*10f + 1e-18}
xwxwl5 xdut.wl5 0 cparasitic c={wire_extra*12f + 1e-18}
xwxwl10 xdut.wl10 0 cparasitic c={wire_extra*12f + 1e-18}
xwxwen xdut.wen 0 cparasitic c={wire_extra*12f + 1e-18}
xwxasten xdut.asten 0 cparasitic c={wire_extra*12f + 1e-18}
xwxpchb xdut.pchb 0 cparasitic c={wire_extra*12f + 1e-18}
xwxsae xdut.xarray.sae 0 cparasitic c={wire_extra*12f + 1e-18}
xwxwleni xdut.wleni 0 cparasitic c={wire_extra*12f + 1e-18}
