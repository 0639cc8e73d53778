set process tt
set columns {device temperature n isq_na vt0_v}
set rows {
    {nmos -20 1.3505 40.266 0.6043}
}
