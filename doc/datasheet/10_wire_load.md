## Wire load

Nothing analog is drawn, so every local net carries an estimated wire load. The table gives every
margin with that load doubled, beside the standard load, from the doubled-wire study (`make
doubled-wire`). The study has run only in part so far (open item wire_study).

<!-- include if present doc/wire_load.md -->
