set columns {device w_um l_um n isq_na vt0_v}
set rows {
    {nmos 2 10 1.3700 51.625 0.5764}
    {nmos 0.3 10 1.3349 57.414 0.6031}
    {nmos 2 0.45 1.3740 145.399 0.6295}
    {nmos 0.3 0.45 1.3676 177.285 0.6448}
}
