# Run by xschem with sheet_png, sheet_width and sheet_height set.
xschem zoom_full
xschem print png $sheet_png $sheet_width $sheet_height
exit
