* STEP GUIDE
* The corners of this idle source are breakpoints, so the time step shrinks before every pin
* edge and its delayed edges and may grow to 1 us between them. A large step that lands on a
* delayed edge fails its Newton iteration, and the kit's OSDI devices cannot recover from a
* failed iteration.
Vguide guide 0 pwl(0 0 0.05u 1 0.1u 0 0.15u 1 0.2u 0 0.25u 1 0.3u 0 0.4u 1 0.5u 0 11u 1 11.5u 0 11.7u 1 11.9u 0 11.97u 1 11.99u 0
+ 12.05u 1 12.1u 0 12.15u 1 12.2u 0 12.25u 1 12.3u 0 12.4u 1 12.47u 0 12.49u 1 12.5u 0 12.55u 1 12.6u 0 12.65u 1 12.7u 0 12.75u 1
+ 12.8u 0 12.9u 1 13u 0 23.5u 1 24u 0 24.2u 1 24.4u 0 24.47u 1 24.49u 0 24.55u 1 24.6u 0 24.65u 1 24.7u 0 24.75u 1 24.8u 0 24.9u 1
+ 24.97u 0 24.99u 1 25u 0) r=0
Rguide guide 0 1meg
